import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lowpass  # noqa: E402
import measure  # noqa: E402
import step  # noqa: E402

TAU = 20e-9


def record(rise_tau=TAU, fall_tau=TAU, stuck=False):
    time = np.linspace(0, 8e-6, 16001)
    low, high = 0.22, 0.42
    source = np.where((time >= 2e-6) & (time < 5e-6), high, low)
    out = np.full_like(time, low)
    rising = (time >= 2e-6) & (time < 5e-6)
    out[rising] = high - (high - low) * np.exp(-(time[rising] - 2e-6) / rise_tau)
    falling = time >= 5e-6
    out[falling] = low + (high - low) * np.exp(-(time[falling] - 5e-6) / fall_tau)
    if stuck:
        out[:] = 0.0
    return measure.Record(time, {"v(out)": out, "v(in)": source})


def expected(tau):
    return tau * math.log(0.2 / step.BAND)


def test_exponential_settles_at_the_known_time():
    wave = record()
    assert step.settle(wave, *step.EDGES["rise"]) == pytest.approx(expected(TAU), rel=1e-2)
    assert step.settle(wave, *step.EDGES["fall"]) == pytest.approx(expected(TAU), rel=1e-2)


def test_each_edge_is_judged_alone():
    wave = record(rise_tau=TAU, fall_tau=3 * TAU)
    assert step.settle(wave, *step.EDGES["fall"]) == pytest.approx(expected(3 * TAU), rel=1e-2)
    assert step.settle(wave, *step.EDGES["rise"]) == pytest.approx(expected(TAU), rel=1e-2)


def test_stuck_output_reads_the_whole_stretch():
    wave = record(stuck=True)
    assert step.settle(wave, *step.EDGES["rise"]) == pytest.approx(3e-6, rel=1e-3)


def test_short_record_fails():
    wave = record()
    short = measure.Record(wave.scale[:100], {name: values[:100] for name, values in wave.vectors.items()})
    with pytest.raises(lowpass.BenchError):
        step.settle(short, *step.EDGES["rise"])
