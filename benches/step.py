import numpy as np

import lowpass
import measure

EDGES = {"rise": (2e-6, 5e-6), "fall": (5e-6, 8e-6)}
BAND = 2e-3


def settle(wave, start, end):
    # each edge is judged on its own stretch of the record
    inside = (wave.scale >= start - 10e-9) & (wave.scale <= end)
    if np.count_nonzero(inside) < 10:
        raise lowpass.BenchError(f"the record holds too few points from {start} s to {end} s")
    return measure.settle_time(wave.scale[inside], wave.vectors["v(out)"][inside], wave.vectors["v(in)"][inside], start, BAND)


def figures():
    lowpass.run_with_code("step")
    wave = lowpass.record("step.txt", ["v(out)", "v(in)"])
    times = {edge: settle(wave, *window) for edge, window in EDGES.items()}
    for edge, value in times.items():
        lowpass.report(f"settle_{edge}_ns", 1e9 * value)
    lowpass.report("settle_ns", 1e9 * measure.worst(list(times.values()), "max"))


if __name__ == "__main__":
    lowpass.main(figures)
