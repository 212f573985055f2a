import math
import os
import sys
from pathlib import Path

import lowpass
import measure

STEP = 20e-3
STEP_TIME = 100e-9
EDGE = 1e-9
LIMIT_PCT = 20.0
NODES = {"overshoot_pos_pct": "v(xlossy.x1)", "overshoot_neg_pct": "v(xintegrator.x2)", "overshoot_buffer_pct": "v(x3)"}


def edge():
    # signoff sim --at edge=1e-10 sets the edge for one sweep; the rows keep 1 ns
    text = os.environ.get("SIGNOFF_EDGE", "")
    if not text:
        return EDGE
    try:
        value = float(text)
    except ValueError:
        raise lowpass.BenchError(f"edge {text!r} is not a number in seconds") from None
    if not (math.isfinite(value) and 0 < value <= 10e-9):
        raise lowpass.BenchError(f"edge of {value:.4g} s lies outside 0 to 10 ns")
    return value


def figures():
    rise = edge()
    lowpass.run_with_code("stability", wires=True, edge=f"{rise:.6g}")
    lowpass.report("edge_ns", rise * 1e9)
    wave = lowpass.record("stability.txt", list(NODES.values()))
    for name, node in NODES.items():
        lowpass.report(name, measure.overshoot_pct(wave.scale, wave.vectors[node], STEP_TIME, STEP))


def summary(paths, runs):
    logs = {}
    for path in paths:
        try:
            logs[str(path)] = Path(path).read_text()
        except OSError as error:
            raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    return measure.worst_of_runs(logs, list(NODES), runs, LIMIT_PCT)


def main(arguments):
    # stability.py RUNS LOG... prints the worst of a sweep's runs and fails on a miss
    try:
        runs = int(arguments[0])
        worst, missed = summary(arguments[1:], runs)
    except (ValueError, IndexError, measure.MeasurementError) as error:
        print(f"stability runs failed: {error}", file=sys.stderr)
        return 1
    for name, (value, where) in worst.items():
        print(f"worst {name} = {value:.4g} in {where}")
    for name, value, where in missed:
        print(f"{name} of {value:.4g} % in {where} misses {LIMIT_PCT:g} %")
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(main(sys.argv[1:]))
    lowpass.main(figures)
