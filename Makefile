PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN := signoff/conveyor_lowpass.toml

.PHONY: all typical test unit sizes tables signoff crossings plots clean

all: typical

typical: | build
	@for bench in fc function noise power; do \
		signoff sim $(MAIN) $$bench --corner tt > build/typical_$$bench.log 2>&1 || { cat build/typical_$$bench.log; exit 1; }; \
		grep '^row ' build/typical_$$bench.log; \
	done

test: unit sizes signoff

unit:
	$(PYTHON) -m pytest -q tests

sizes:
	$(PYTHON) design/sizing.py --compare circuits

tables:
	$(PYTHON) design/gmid/sweep.py

signoff: | build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; exit $$status

crossings: | build
	@status=0; for point in "fast_hot --at vdd=1.08" "slow_cold --at vdd=1.32" "slow_cold --at temp=125" "fast_hot --at temp=-40"; do \
		for bench in startup stability headroom thd function; do \
			signoff sim $(MAIN) $$bench --corner $$point > build/crossing.log 2>&1 || status=1; \
			grep -E '^row |rror' build/crossing.log; \
		done; \
	done; exit $$status

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

build:
	mkdir -p build
