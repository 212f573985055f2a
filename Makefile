PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN := signoff/conveyor_lowpass.toml

.PHONY: all typical test unit sizes tables signoff crossings plots clean loopgain stability-runs noise-contributions bank-hot breakdown trim-headroom step model-records psrr schematic-run layout

all: typical

# the drawn core is built first, and the mismatch seeds are left to the sign-off run;
# the four benches run side by side, one ngspice thread each
TYPICAL := fc function noise power

typical: layout | build
	@rm -f build/typical_*.status; for bench in $(TYPICAL); do \
		( signoff sim $(MAIN) $$bench --corner tt --samples 0 --out build/typical_$$bench > build/typical_$$bench.log 2>&1; \
		  echo $$? > build/typical_$$bench.status ) & \
	done; wait; \
	status=0; for bench in $(TYPICAL); do \
		if [ "$$(cat build/typical_$$bench.status)" = 0 ]; then grep '^row ' build/typical_$$bench.log; \
		else cat build/typical_$$bench.log; status=1; fi; \
	done; exit $$status

test: unit sizes layout signoff

unit:
	$(PYTHON) -m pytest -q tests

sizes:
	$(PYTHON) design/sizing.py --compare circuits
	$(PYTHON) design/trim_bank.py --check

tables:
	$(PYTHON) design/gmid/sweep.py

signoff: | build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; exit $$status

crossings: build/crossings.toml
	@status=0; for point in "fast_hot --at vdd=1.08" "slow_cold --at vdd=1.32" "slow_cold --at temp=125" "fast_hot --at temp=-40" slow_bcs fast_wcs; do \
		for bench in startup stability headroom thd function fc; do \
			echo "$$point: $$bench"; \
			signoff sim build/crossings.toml $$bench --corner $$point --samples 0 > build/crossing.log 2>&1 || status=1; \
			grep -E '^row |rror' build/crossing.log; \
		done; \
	done; exit $$status

# the configuration with the passive corners crossed against the transistor corners
build/crossings.toml: $(MAIN) | build
	@printf '%s\n' 'include = "$(MAIN)"' '' \
		'[[corner]]' 'name = "slow_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = -40' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' '' \
		'[[corner]]' 'name = "fast_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = 125' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' > $@
	@signoff validate $@ > /dev/null

SIM_JOBS ?= 2

# each conveyor's internal loop gain at the three corners, printed and not judged
loopgain: | build
	@signoff sim $(MAIN) loopgain --corner tt,slow_cold,fast_hot -j $(SIM_JOBS) --out build/loopgain_runs > build/loopgain.log 2>&1; \
	status=$$?; cat build/loopgain.log; grep 'no crossover' build/loopgain_runs/spec/loopgain/*/command.log; exit $$status

# stability bench over 30 mismatch seeds at tt, and with 0.1 ns edges at the three corners
stability-runs: | build
	@status=0; \
	signoff sim $(MAIN) stability --corner tt --samples 30 -j $(SIM_JOBS) --out build/stability_seeds > build/stability_seeds.log 2>&1 || status=1; \
	signoff sim $(MAIN) stability --corner tt,slow_cold,fast_hot --at edge=1e-10 -j $(SIM_JOBS) --out build/stability_edges > build/stability_edges.log 2>&1 || status=1; \
	cat build/stability_seeds.log build/stability_edges.log > build/stability_runs.log; \
	echo "30 mismatch seeds at tt, 1 ns edges:" >> build/stability_runs.log; \
	$(PYTHON) benches/stability.py 30 build/stability_seeds/spec/stability/tt_sample_*/command.log >> build/stability_runs.log 2>&1 || status=1; \
	echo "0.1 ns edges at tt, slow_cold and fast_hot:" >> build/stability_runs.log; \
	$(PYTHON) benches/stability.py 3 build/stability_edges/spec/stability/tt_edge_1e-10/command.log build/stability_edges/spec/stability/slow_cold_edge_1e-10/command.log build/stability_edges/spec/stability/fast_hot_edge_1e-10/command.log >> build/stability_runs.log 2>&1 || status=1; \
	cat build/stability_runs.log; exit $$status

# each device's share of the output noise at the three corners, printed and not judged
noise-contributions: | build
	@signoff sim $(MAIN) noise_devices --corner tt,slow_cold,fast_hot -j 2 --out build/noise_devices > build/noise_devices.log 2>&1; \
	status=$$?; for log in build/noise_devices/spec/noise_devices/*/command.log; do echo "$$log"; cat "$$log"; done; \
	grep -E 'rror|failed' build/noise_devices.log; exit $$status

# every trim code at 125 C and both supplies; fails when an open switch passes 1 % of its bit's current
bank-hot: | build
	@signoff sim $(MAIN) bank_hot --corner fast_hot --at vdd=1.08,1.32 -j 2 --out build/bank_hot > build/bank_hot.log 2>&1; \
	status=$$?; for log in build/bank_hot/spec/bank_hot/*/command.log; do echo "$$log"; cat "$$log"; done; \
	grep -E 'rror|failed' build/bank_hot.log; exit $$status

# settling after full-scale input steps with 1 ns edges at the three corners, printed and not judged
step: | build
	@signoff sim $(MAIN) step --corner tt,slow_cold,fast_hot -j 3 --out build/step > build/step.log 2>&1; \
	status=$$?; grep -h 'settle' build/step/spec/step/*/command.log; grep -E 'rror|failed' build/step.log; exit $$status

# supply rejection with the chosen code at the three corners, printed and not judged
psrr: | build
	@signoff sim $(MAIN) psrr --corner tt,slow_cold,fast_hot -j 2 --out build/psrr > build/psrr.log 2>&1; \
	status=$$?; for corner in tt slow_cold fast_hot; do echo "$$corner:"; cat build/psrr/spec/psrr/$$corner/command.log; done; \
	grep -E 'rror|failed' build/psrr.log; exit $$status

# the model's share of each conveyor parameter in fc's supply spread, and in its mismatch spread at tt
breakdown: | build
	@signoff sim $(MAIN) breakdown --corner tt,slow_cold,fast_hot -j 3 --out build/breakdown > build/breakdown.log 2>&1; \
	status=$$?; for log in build/breakdown/spec/breakdown/*/command.log; do echo "$$log"; cat "$$log"; done; \
	grep -E 'rror|failed' build/breakdown.log; exit $$status

# the trim window split into the model's contributions, and the headroom over the swing at -40 C and 125 C, printed and not judged
trim-headroom: | build
	@signoff sim $(MAIN) trim_headroom --corner tt,slow_cold,fast_hot --samples 0 -j $(SIM_JOBS) --out build/trim_headroom > build/trim_headroom.log 2>&1; \
	status=$$?; grep -E 'rror|failed' build/trim_headroom.log; \
	$(PYTHON) model/trim_headroom_table.py $(foreach corner,tt slow_cold fast_hot,$(corner)=build/trim_headroom/spec/trim_headroom/$(corner)/command.log) \
		> build/trim_headroom_table.txt || status=1; \
	cat build/trim_headroom_table.txt; exit $$status

# the model's 16-code sweeps and THD against amplitude and frequency at the three corners, recorded
model-records: | build
	@signoff sim $(MAIN) model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model_records > build/model_records.log 2>&1; \
	status=$$?; grep -E '^row |rror' build/model_records.log; \
	$(PYTHON) model/records.py build/model_records/spec/model model/records.csv \
		"make model-records (signoff sim model at tt, slow_cold and fast_hot), commit $$(git rev-parse --short HEAD)" || status=1; \
	grep -h 'missed' model/records.csv; exit $$status

# the drawn filter core, with the project's own latch-up, wide-metal and TopVia1 enclosure checks
layout: | build
	$(PYTHON) layout/filter_core.py build/layout/filter_core.gds
	$(PYTHON) layout/check_latchup.py build/layout/filter_core.gds
	$(PYTHON) layout/check_wide_metal.py build/layout/filter_core.gds
	$(PYTHON) layout/check_topvia.py build/layout/filter_core.gds

# the main configuration with the core on its schematic, for the comparison in the README
schematic-run: | build
	@sed -e '/^layout = "build\/layout\/filter_core.gds"$$/d' -e '/^parasitics = "c"$$/d' -e '/^# planted faults/,$$d' \
		$(MAIN) > build/schematic.toml
	@signoff validate build/schematic.toml > /dev/null
	@signoff run build/schematic.toml > build/schematic.signoff.log 2>&1; status=$$?; \
	grep -E '^(PASS|FAIL|OPEN) |fail |note: stretch' build/schematic.signoff.log; exit $$status

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

build:
	mkdir -p build
