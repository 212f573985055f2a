import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("v(out)", "v(in)")


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def first_order(frequency, fc=10e6, gain=1.0):
    return gain / (1 + 1j * frequency / fc)


def second_order(frequency, fc=10e6, damping=1 / math.sqrt(2), gain=1.0):
    x = frequency / fc
    return gain / (1 - x**2 + 2j * damping * x)


def step_response(time, step_time, step, damping, natural_frequency):
    omega = 2 * math.pi * natural_frequency
    damped = omega * math.sqrt(1 - damping**2)
    t = np.clip(time - step_time, 0, None)
    envelope = np.exp(-damping * omega * t) / math.sqrt(1 - damping**2)
    return step * (1 - envelope * np.sin(damped * t + math.acos(damping)))


# sweep of 10 points a decade that misses 10 MHz
SWEEP = np.logspace(np.log10(1.3e3), np.log10(1.3e9), 61)


# read_wrdata

def test_read_named_ac_matches_plain():
    named = measure.read_wrdata(CASES / "butterworth_ac_named.txt", NAMES)
    plain = measure.read_wrdata(CASES / "butterworth_ac_plain.txt", NAMES)
    assert named.scale.size == 61
    assert np.array_equal(named.scale, plain.scale)
    for name in NAMES:
        assert np.iscomplexobj(named.vectors[name])
        assert np.array_equal(named.vectors[name], plain.vectors[name])
    assert named.vectors["v(in)"] == pytest.approx(np.ones(61))
    assert named.vectors["v(out)"] == pytest.approx(second_order(named.scale), rel=1e-6, abs=1e-9)


def test_read_named_tran_matches_plain():
    named = measure.read_wrdata(CASES / "butterworth_tran_named.txt", NAMES)
    plain = measure.read_wrdata(CASES / "butterworth_tran_plain.txt", NAMES)
    assert np.array_equal(named.scale, plain.scale)
    for name in NAMES:
        assert not np.iscomplexobj(named.vectors[name])
        assert np.array_equal(named.vectors[name], plain.vectors[name])
    expected = 0.6 + 0.1 * np.sin(2 * np.pi * 1e6 * named.scale)
    assert named.vectors["v(in)"] == pytest.approx(expected, abs=1e-8)


def test_read_single_name_and_case():
    record = measure.read_wrdata(CASES / "butterworth_tran_named.txt", ["V(OUT)", "V(IN)"])
    assert set(record.vectors) == {"V(OUT)", "V(IN)"}
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "butterworth_tran_named.txt", "v(out)")


def test_read_swapped_names_fail():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "butterworth_ac_named.txt", ("v(in)", "v(out)"))
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "butterworth_tran_named.txt", ("v(out)", "v(x)"))


def test_read_wrong_vector_count_fails():
    # six plain columns are two complex vectors, not three real ones
    with pytest.raises(MeasurementError, match="scale column"):
        measure.read_wrdata(CASES / "butterworth_ac_plain.txt", ("a", "b", "c"))
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "butterworth_tran_plain.txt", ("v(out)",))
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "butterworth_tran_plain.txt", ())


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "empty"),
        ("header_only.txt", "no data rows"),
        ("tran_nan.txt", "not finite"),
        ("tran_ragged.txt", "columns"),
        ("tran_garbled.txt", "cannot parse"),
    ],
)
def test_read_bad_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, NAMES)


# fit_tones

def test_fit_tones_dc_amplitude_phase():
    time = uneven_time(5e-6, 1500)
    signal = 0.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time + 0.7) + 0.02 * np.sin(2 * np.pi * 3e6 * time - 1.2)
    fit = measure.fit_tones(time, signal, [1e6, 3e6])
    assert fit.dc == pytest.approx(0.6, abs=1e-7)
    assert fit.amplitudes == pytest.approx([0.1, 0.02], rel=1e-5)
    assert fit.phases == pytest.approx([0.7, -1.2], abs=1e-5)


def test_fit_tones_repeated_time_point():
    time = uneven_time(2e-6, 400)
    time = np.insert(time, 200, time[200])
    signal = 0.1 * np.cos(2 * np.pi * 1e6 * time)
    fit = measure.fit_tones(time, signal, [1e6])
    assert fit.amplitudes[0] == pytest.approx(0.1, rel=1e-5)
    assert fit.phases[0] == pytest.approx(math.pi / 2, abs=1e-5)


def test_fit_tones_window():
    time = uneven_time(10e-6, 3000)
    signal = np.where(time < 4e-6, 0.3, 0.0) + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    fit = measure.fit_tones(time, signal, [1e6], start=5e-6, stop=9e-6)
    assert fit.dc == pytest.approx(0.0, abs=1e-7)
    assert fit.amplitudes[0] == pytest.approx(0.05, rel=1e-5)


def test_fit_tones_ngspice_record():
    record = measure.read_wrdata(CASES / "butterworth_tran_named.txt", NAMES)
    fit = measure.fit_tones(record.scale, record.vectors["v(in)"], [1e6])
    assert fit.dc == pytest.approx(0.6, abs=1e-5)
    assert fit.amplitudes[0] == pytest.approx(0.1, rel=1e-4)


def test_fit_tones_bad_input_fails():
    time = np.linspace(0, 1e-6, 200)
    signal = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError):
        measure.fit_tones(time, signal, [-1e6])
    with pytest.raises(MeasurementError):
        measure.fit_tones(time, signal, [1e6], start=-1e-7)
    with pytest.raises(MeasurementError):
        measure.fit_tones(time, signal[:-1], [1e6])
    with pytest.raises(MeasurementError):
        measure.fit_tones(time[::-1], signal, [1e6])
    signal[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.fit_tones(time, signal, [1e6])


# thd_db

def test_thd_known_harmonics_uneven_grid():
    time = uneven_time(10e-6, 1200)
    omega = 2 * np.pi * 1e6
    signal = (
        0.6
        + 0.1 * np.sin(omega * time)
        + 0.001 * np.sin(2 * omega * time + 0.4)
        + 0.0005 * np.sin(3 * omega * time - 2.0)
        # start-up transient the last periods must leave out
        + 0.02 * np.exp(-time / 0.5e-6) * np.sin(2 * omega * time)
    )
    expected = 20 * math.log10(math.sqrt(0.01**2 + 0.005**2))
    assert expected == pytest.approx(-39.03, abs=0.01)
    assert measure.thd_db(time, signal, 1e6, periods=4) == pytest.approx(expected, abs=0.1)


def test_thd_pure_sine_is_low():
    time = uneven_time(5e-6, 800)
    assert measure.thd_db(time, 0.1 * np.sin(2 * np.pi * 1e6 * time), 1e6) < -90


def test_thd_dead_output_fails():
    time = uneven_time(5e-6, 800)
    jitter = 10e-6 * np.random.default_rng(2).standard_normal(time.size)
    with pytest.raises(MeasurementError, match="below"):
        measure.thd_db(time, 1.2 + jitter, 1e6)
    small = 0.5e-3 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError, match="below"):
        measure.thd_db(time, small, 1e6)
    assert measure.thd_db(time, small, 1e6, minimum_amplitude=0.1e-3) < -90


def test_thd_bad_input_fails():
    time = uneven_time(5e-6, 800)
    signal = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.thd_db(time, signal, 1e6, periods=6)
    with pytest.raises(MeasurementError, match="below"):
        measure.thd_db(time, np.full_like(time, 0.6), 1e6)
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, 1e6, harmonics=())
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, 1e6, harmonics=(1, 2))
    signal[-3] = np.inf
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, 1e6)


# ac_figures

@pytest.mark.parametrize("response", [first_order, second_order])
def test_ac_corner(response):
    figures = measure.ac_figures(SWEEP, response(SWEEP, gain=2.0))
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures.f3db_hz == pytest.approx(10e6, rel=2e-3)


def test_ac_spot_gain_and_peaking():
    butterworth = measure.ac_figures(SWEEP, second_order(SWEEP), at_frequency=5e6)
    assert butterworth.gain_at_frequency_db == pytest.approx(-10 * math.log10(1 + 0.5**4), abs=1e-3)
    assert butterworth.peaking_db == pytest.approx(0.0, abs=1e-6)

    # damping 0.5 peaks at 1/(2 z sqrt(1 - z^2)) = 1.249 dB
    peaked = measure.ac_figures(SWEEP, second_order(SWEEP, damping=0.5))
    assert peaked.peaking_db == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)
    assert peaked.gain_at_frequency_db == pytest.approx(-10 * math.log10((1 - 0.01) ** 2 + 0.01), abs=1e-4)


def test_ac_ngspice_record():
    for name in ("butterworth_ac_named.txt", "butterworth_ac_plain.txt"):
        record = measure.read_wrdata(CASES / name, NAMES)
        figures = measure.ac_figures(record.scale, record.vectors["v(out)"] / record.vectors["v(in)"])
        assert figures.dc_gain_db == pytest.approx(0.0, abs=1e-6)
        assert figures.f3db_hz == pytest.approx(10e6, rel=2e-3)
        assert figures.gain_at_frequency_db == pytest.approx(-10 * math.log10(1 + 1e-4), abs=1e-4)
        assert figures.peaking_db == pytest.approx(0.0, abs=1e-6)


def test_ac_bad_sweep_fails():
    short = SWEEP[SWEEP < 5e6]
    with pytest.raises(MeasurementError, match="never falls"):
        measure.ac_figures(short, second_order(short))
    late = np.logspace(np.log10(12e6), 9, 11)
    with pytest.raises(MeasurementError, match="first step"):
        measure.ac_figures(late, second_order(late))
    with pytest.raises(MeasurementError, match="outside"):
        measure.ac_figures(SWEEP, second_order(SWEEP), at_frequency=1e3)
    with pytest.raises(MeasurementError):
        measure.ac_figures(SWEEP[::-1], second_order(SWEEP[::-1]))
    gain = second_order(SWEEP)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.ac_figures(SWEEP, gain)


# second_order_fit

@pytest.mark.parametrize("q", [0.6, 0.9])
def test_second_order_fit_finds_q(q):
    fit = measure.second_order_fit(SWEEP, second_order(SWEEP, fc=8e6, damping=1 / (2 * q), gain=0.9))
    assert fit.q == pytest.approx(q, rel=1e-3)
    assert fit.f0_hz == pytest.approx(8e6, rel=1e-3)
    assert fit.dc_gain_db == pytest.approx(20 * math.log10(0.9), abs=1e-3)


def test_second_order_fit_ignores_a_far_pole():
    response = second_order(SWEEP, damping=1 / (2 * 0.76)) / (1 + 1j * SWEEP / 400e6)
    assert measure.second_order_fit(SWEEP, response).q == pytest.approx(0.76, rel=5e-3)


def test_second_order_fit_needs_the_passband():
    sparse = np.logspace(6.5, 8, 8)
    with pytest.raises(MeasurementError):
        measure.second_order_fit(sparse, second_order(sparse))


def test_second_order_fit_refuses_a_shelf():
    shelf = (1 + 1j * SWEEP / (0.5e6 / 0.75)) / (1 + 1j * SWEEP / 0.5e6)
    with pytest.raises(MeasurementError):
        measure.second_order_fit(SWEEP, second_order(SWEEP) * shelf)


def test_second_order_fit_refuses_garbage():
    response = second_order(SWEEP)
    response[20] = np.nan
    with pytest.raises(MeasurementError):
        measure.second_order_fit(SWEEP, response)


# trim_figures and nearest_code

STEP = 1.8 ** (1 / 15)
GEOMETRIC = 12.5e6 / STEP ** np.arange(16)


def test_trim_geometric():
    figures = measure.trim_figures(GEOMETRIC)
    assert figures.span == pytest.approx(1.8, rel=1e-9)
    assert figures.step_pct == pytest.approx(100 * (STEP - 1), rel=1e-9)
    assert figures.step_pct == pytest.approx(3.996, abs=1e-3)


def test_trim_rising_codes():
    figures = measure.trim_figures(GEOMETRIC[::-1])
    assert figures.span == pytest.approx(1 / 1.8, rel=1e-9)
    assert figures.step_pct == pytest.approx(100 * (STEP - 1), rel=1e-9)


@pytest.mark.parametrize("position", [2, 12])
def test_trim_worst_step_in_both_places(position):
    ratios = np.full(15, 1.03)
    ratios[position] = 1.06
    fc = 12e6 / np.concatenate(([1.0], np.cumprod(ratios)))
    assert measure.trim_figures(fc).step_pct == pytest.approx(6.0, rel=1e-9)


@pytest.mark.parametrize("inverted", [1 / 1.04, 1.04])
def test_trim_non_monotonic_step_is_not_hidden(inverted):
    ratios = np.full(15, 1.03)
    ratios[7] = inverted
    fc = 12e6 / np.concatenate(([1.0], np.cumprod(ratios)))
    assert measure.trim_figures(fc).step_pct == pytest.approx(4.0, rel=1e-9)


def test_trim_accepts_codes_by_key():
    by_code = {code: GEOMETRIC[code] for code in reversed(range(16))}
    assert measure.trim_figures(by_code).span == pytest.approx(1.8, rel=1e-9)


@pytest.mark.parametrize(
    "fc",
    [
        GEOMETRIC[:15],
        np.concatenate((GEOMETRIC, [5e6])),
        np.where(np.arange(16) == 4, np.nan, GEOMETRIC),
        np.where(np.arange(16) == 9, 0.0, GEOMETRIC),
        {code: GEOMETRIC[code] for code in range(1, 16)},
    ],
)
def test_trim_bad_input_fails(fc):
    with pytest.raises(MeasurementError):
        measure.trim_figures(fc)
    with pytest.raises(MeasurementError):
        measure.nearest_code(fc, 10e6)


def test_nearest_code_both_sides():
    middle = (GEOMETRIC[5] + GEOMETRIC[6]) / 2
    assert measure.nearest_code(GEOMETRIC, middle * 1.001) == 5
    assert measure.nearest_code(GEOMETRIC, middle * 0.999) == 6
    assert measure.nearest_code(GEOMETRIC[::-1], middle * 1.001) == 10
    assert measure.nearest_code(GEOMETRIC[::-1], middle * 0.999) == 9
    assert measure.nearest_code(GEOMETRIC, 1e9) == 0
    assert measure.nearest_code(GEOMETRIC, 1.0) == 15
    with pytest.raises(MeasurementError):
        measure.nearest_code(GEOMETRIC, np.nan)


# overshoot_pct

RING_TIME = uneven_time(300e-9, 6000)
RING_OVERSHOOT = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3**2))


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_overshoot_ringing(step):
    x = 0.6 + step_response(RING_TIME, 10e-9, step, 0.3, 100e6)
    assert RING_OVERSHOOT == pytest.approx(37.2, abs=0.05)
    assert measure.overshoot_pct(RING_TIME, x, 10e-9, step) == pytest.approx(RING_OVERSHOOT, rel=0.01)


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_overshoot_relative_to_the_swing(step):
    x = 0.6 + step_response(RING_TIME, 10e-9, 0.95 * step, 0.3, 100e6)
    assert measure.overshoot_pct(RING_TIME, x, 10e-9, step) == pytest.approx(RING_OVERSHOOT, rel=0.01)


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_overshoot_well_damped(step):
    x = 0.6 + step_response(RING_TIME, 10e-9, step, 0.9, 100e6)
    expected = 100 * math.exp(-math.pi * 0.9 / math.sqrt(1 - 0.9**2))
    assert measure.overshoot_pct(RING_TIME, x, 10e-9, step) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_overshoot_dead_node_reads_100(step):
    assert measure.overshoot_pct(RING_TIME, np.full_like(RING_TIME, 1.2), 10e-9, step) == 100
    half = 0.6 + step_response(RING_TIME, 10e-9, 0.85 * step, 0.9, 100e6)
    assert measure.overshoot_pct(RING_TIME, half, 10e-9, step) == 100
    inverted = 0.6 + step_response(RING_TIME, 10e-9, -step, 0.9, 100e6)
    assert measure.overshoot_pct(RING_TIME, inverted, 10e-9, step) == 100


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_overshoot_runaway_node_reads_100(step):
    runaway = 0.6 + step_response(RING_TIME, 10e-9, 3 * step, 0.9, 100e6)
    assert measure.overshoot_pct(RING_TIME, runaway, 10e-9, step) == 100
    large = 0.6 + step_response(RING_TIME, 10e-9, 1.05 * step, 0.9, 100e6)
    assert measure.overshoot_pct(RING_TIME, large, 10e-9, step) < 100


def test_overshoot_bad_input_fails():
    x = 0.6 + step_response(RING_TIME, 10e-9, 20e-3, 0.3, 100e6)
    with pytest.raises(MeasurementError, match="before the step"):
        measure.overshoot_pct(RING_TIME, x, 0.0, 20e-3)
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(RING_TIME, x, 290e-9, 20e-3)
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(RING_TIME, x, 10e-9, 0.0)
    x[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.overshoot_pct(RING_TIME, x, 10e-9, 20e-3)


# settle_time

SETTLE_TIME = uneven_time(10e-6, 2000)
SETTLE_REFERENCE = np.full_like(SETTLE_TIME, 0.6)


def exponential_settling(sign):
    tail = np.exp(-np.clip(SETTLE_TIME - 1e-6, 0, None) / 0.2e-6)
    return 0.6 + sign * 0.1 * tail


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_exponential(sign):
    out = exponential_settling(sign)
    expected = 0.2e-6 * math.log(100)
    assert measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE, 1e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_counts_last_exit(sign):
    glitch = sign * 5e-3 * np.exp(-(((SETTLE_TIME - 3.1e-6) / 50e-9) ** 2))
    out = exponential_settling(1) + glitch
    expected = 3.1e-6 + 50e-9 * math.sqrt(math.log(5)) - 1e-6
    assert measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_already_settled():
    assert measure.settle_time(SETTLE_TIME, SETTLE_REFERENCE + 20e-3, SETTLE_REFERENCE, 1e-6) == 0.0


@pytest.mark.parametrize("out_level", [1.2, 0.0, 0.6 + 30e-3, 0.6 - 30e-3])
def test_settle_stuck_output_reads_record_length(out_level):
    out = np.full_like(SETTLE_TIME, out_level)
    assert measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE, 1e-6) == SETTLE_TIME[-1] - 1e-6


def test_settle_bad_input_fails():
    out = exponential_settling(1)
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE, 20e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE[:-1], 1e-6)
    out[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.settle_time(SETTLE_TIME, out, SETTLE_REFERENCE, 1e-6)


# integrate_noise

NOISE_SWEEP = np.logspace(3, 8, 51)


def test_noise_white():
    density = np.full_like(NOISE_SWEEP, 10e-9)
    expected = 10e-9 * math.sqrt(19.9e6)
    assert measure.integrate_noise(NOISE_SWEEP, density, 100e3, 20e6) == pytest.approx(expected, rel=1e-9)


def test_noise_sweep_on_band_edges():
    frequency = np.logspace(5, np.log10(20e6), 47)
    frequency[[0, -1]] = 100e3, 20e6
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(19.9e6)
    assert measure.integrate_noise(frequency, density, 100e3, 20e6) == pytest.approx(expected, rel=1e-9)
    frequency[-1] = 1.99999999e7
    with pytest.raises(MeasurementError, match="cover"):
        measure.integrate_noise(frequency, density, 100e3, 20e6)


def test_noise_rising_density():
    # density squared rising linearly in frequency integrates exactly by trapezoid
    density = np.sqrt(1e-24 * NOISE_SWEEP)
    expected = math.sqrt(1e-24 * (20e6**2 - 100e3**2) / 2)
    assert measure.integrate_noise(NOISE_SWEEP, density, 100e3, 20e6) == pytest.approx(expected, rel=1e-9)


def test_noise_bad_input_fails():
    density = np.full_like(NOISE_SWEEP, 10e-9)
    with pytest.raises(MeasurementError, match="cover"):
        measure.integrate_noise(NOISE_SWEEP[NOISE_SWEEP < 11e6], density[NOISE_SWEEP < 11e6], 100e3, 20e6)
    with pytest.raises(MeasurementError, match="cover"):
        measure.integrate_noise(NOISE_SWEEP[NOISE_SWEEP > 1e6], density[NOISE_SWEEP > 1e6], 100e3, 20e6)
    with pytest.raises(MeasurementError):
        measure.integrate_noise(NOISE_SWEEP, density, 20e6, 100e3)
    density[20] = np.nan
    with pytest.raises(MeasurementError):
        measure.integrate_noise(NOISE_SWEEP, density, 100e3, 20e6)


# function_margin_db

TONE_TIME = uneven_time(4e-6, 40000)


def two_tones(low_gain, high_gain):
    return (
        0.6
        + 0.05 * low_gain * np.sin(2 * np.pi * 1e6 * TONE_TIME - 0.1)
        + 0.05 * high_gain * np.sin(2 * np.pi * 50e6 * TONE_TIME - 2.5)
    )


def test_function_margin_passband_limited():
    expected = 0.5 - abs(20 * math.log10(0.98))
    margin = measure.function_margin_db(TONE_TIME, two_tones(0.98, 0.02), 1e6, 50e6, 0.05)
    assert margin == pytest.approx(expected, abs=1e-3)
    assert margin == pytest.approx(0.3245, abs=1e-3)


def test_function_margin_rejection_limited():
    expected = 20 * math.log10(1.02 / 0.06) - 26
    margin = measure.function_margin_db(TONE_TIME, two_tones(1.02, 0.06), 1e6, 50e6, 0.05)
    assert margin == pytest.approx(expected, abs=1e-3)
    assert margin == pytest.approx(-1.39, abs=0.01)


def test_function_margin_output_20db_low_fails():
    margin = measure.function_margin_db(TONE_TIME, two_tones(0.1, 0.001), 1e6, 50e6, 0.05)
    assert margin == pytest.approx(-19.5, abs=1e-3)


def test_function_margin_swapped_tones_fail():
    margin = measure.function_margin_db(TONE_TIME, two_tones(0.02, 0.98), 1e6, 50e6, 0.05)
    assert margin < -30


def test_function_margin_dead_output_fails():
    railed = np.full_like(TONE_TIME, 1.2) + 1e-9 * np.sin(2 * np.pi * 7.3e6 * TONE_TIME)
    assert measure.function_margin_db(TONE_TIME, railed, 1e6, 50e6, 0.05) < -100


def test_function_margin_bad_input_fails():
    out = two_tones(0.98, 0.02)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.function_margin_db(TONE_TIME, out, 1e6, 50e6, 0.05, periods=5)
    with pytest.raises(MeasurementError):
        measure.function_margin_db(TONE_TIME, out, 1e6, 50e6, 0.0)
    out[1000] = np.nan
    with pytest.raises(MeasurementError):
        measure.function_margin_db(TONE_TIME, out, 1e6, 50e6, 0.05)


# worst

def test_worst_both_orders():
    assert measure.worst([1, 3], "max") == 3
    assert measure.worst([3, 1], "max") == 3
    assert measure.worst([1, 3], "min") == 1
    assert measure.worst([3, 1], "min") == 1
    assert measure.worst([-2.5, 0.4, -7.0], "min") == -7.0


@pytest.mark.parametrize(
    "values, kind",
    [([], "max"), ([1.0, np.nan], "max"), ([np.nan, 1.0], "min"), ([1, 3], "worst")],
)
def test_worst_bad_input_fails(values, kind):
    with pytest.raises(MeasurementError):
        measure.worst(values, kind)
