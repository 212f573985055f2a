import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402
import stability  # noqa: E402
from measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROBE = ["v(loop_output)", "v(b)", "i(vloop)"]
HELD = ["v(out)", "v(in)", "v(xdut.v2)"]

# two-pole loop of the test deck: 200 times rin/(rin + rout), poles at 1 MHz and 100 MHz
LOW_GAIN = 100.0
POLES = (1e6, 100e6)


def two_pole_answer(low_gain):
    # |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = T0^2, with x = f^2
    f1, f2 = POLES
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - low_gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    return crossover, margin


def two_pole_gain(frequency, low_gain=LOW_GAIN):
    s = 1j * np.asarray(frequency)
    return low_gain / ((1 + s / POLES[0]) * (1 + s / POLES[1]))


def run_deck(tmp_path, gain):
    text = (CASES / "loopgain_two_pole.sp").read_text().replace(".param gain=-200", f".param gain={gain}")
    (tmp_path / "loopgain_two_pole.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "loopgain_two_pole.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    voltage_run = measure.read_wrdata(tmp_path / "loopgain_voltage.txt", PROBE)
    current_run = measure.read_wrdata(tmp_path / "loopgain_current.txt", PROBE)
    return voltage_run, current_run


# probe arithmetic on a loop with a known answer


def test_two_pole_loop_through_the_probe(tmp_path):
    voltage_run, current_run = run_deck(tmp_path, -200)
    figures = measure.loop_figures(voltage_run.scale, loopgain.loop_gain(voltage_run, current_run, *PROBE))
    crossover, margin = two_pole_answer(LOW_GAIN)
    assert figures.low_frequency_gain_db == pytest.approx(40.0, abs=0.01)
    assert figures.low_frequency_phase_deg == pytest.approx(0.0, abs=0.2)
    assert figures.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.2)


def test_one_ratio_alone_reads_twice_the_gain(tmp_path):
    # rout equals rin, so either ratio alone reads 201 where the loop gain is 100
    voltage_run, current_run = run_deck(tmp_path, -200)
    voltage_ratio = -voltage_run.vectors["v(loop_output)"][0] / voltage_run.vectors["v(b)"][0]
    current_ratio = (1 - current_run.vectors["i(vloop)"][0]) / current_run.vectors["i(vloop)"][0]
    assert abs(voltage_ratio) == pytest.approx(201, rel=1e-3)
    assert abs(current_ratio) == pytest.approx(201, rel=1e-3)
    assert abs(loopgain.loop_gain(voltage_run, current_run, *PROBE)[0]) == pytest.approx(LOW_GAIN, rel=1e-3)


def test_positive_feedback_below_one(tmp_path):
    voltage_run, current_run = run_deck(tmp_path, 0.4)
    figures = measure.loop_figures(voltage_run.scale, loopgain.loop_gain(voltage_run, current_run, *PROBE))
    assert figures.low_frequency_gain_db == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert abs(figures.low_frequency_phase_deg) == pytest.approx(180.0, abs=0.2)
    assert figures.least_return_difference == pytest.approx(0.8, abs=0.01)
    assert figures.crossover_hz is None
    assert figures.phase_margin_deg is None


def test_swapped_runs_fail(tmp_path):
    voltage_run, current_run = run_deck(tmp_path, -200)
    with pytest.raises(MeasurementError, match="probe carries"):
        loopgain.loop_gain(current_run, voltage_run, *PROBE)


def test_runs_on_other_frequencies_fail(tmp_path):
    voltage_run, current_run = run_deck(tmp_path, -200)
    shifted = measure.Record(current_run.scale * 1.01, current_run.vectors)
    with pytest.raises(MeasurementError, match="frequencies"):
        loopgain.loop_gain(voltage_run, shifted, *PROBE)


@pytest.mark.parametrize(
    "vectors",
    [
        ([1.0, 2.0], [0.5], [0.1, 0.1]),
        ([1.0], [0.0], [0.1]),
        ([1.0], [0.5], [0.0]),
        ([math.nan], [0.5], [0.1]),
        ([], [], []),
    ],
)
def test_tian_bad_input_fails(vectors):
    with pytest.raises(MeasurementError):
        measure.tian_loop_gain(*vectors)


# figures of a loop gain


def test_figures_of_a_known_two_pole_gain():
    frequency = np.logspace(3, 10, 141)
    figures = measure.loop_figures(frequency, two_pole_gain(frequency))
    crossover, margin = two_pole_answer(LOW_GAIN)
    assert figures.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert figures.peak_gain_db == pytest.approx(40.0, abs=0.01)


def test_lag_past_180_degrees_reads_negative():
    frequency = np.logspace(3, 10, 141)
    gain = two_pole_gain(frequency) / (1 + 1j * frequency / 20e6) ** 2
    figures = measure.loop_figures(frequency, gain)
    phase = -math.degrees(sum(math.atan(figures.crossover_hz / pole) for pole in (*POLES, 20e6, 20e6)))
    assert phase < -180
    assert figures.phase_margin_deg == pytest.approx(180 + phase, abs=0.5)


@pytest.mark.parametrize("higher, lower", [(1e6, 100e6), (100e6, 1e6)])
def test_peak_in_both_orders(higher, lower):
    frequency = np.logspace(4, 10, 121)
    bumps = 4 * np.exp(-np.log10(frequency / higher) ** 2 / 0.01) + 2 * np.exp(-np.log10(frequency / lower) ** 2 / 0.01)
    figures = measure.loop_figures(frequency, -0.1 * (1 + bumps))
    assert figures.peak_hz == pytest.approx(higher)
    assert figures.peak_gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures.crossover_hz is None


@pytest.mark.parametrize(
    "frequency, gain",
    [
        ([1e3, 1e4], [1.0, math.nan]),
        ([1e4, 1e3], [1.0, 0.5]),
        ([1e3], [1.0]),
        ([1e3, 1e4], [1.0, 0.0]),
        ([1e3, 1e4, 1e5], [1.0, 0.5]),
    ],
)
def test_loop_figures_bad_input_fails(frequency, gain):
    with pytest.raises(MeasurementError):
        measure.loop_figures(frequency, gain)


# probed copy of a conveyor


def test_probe_goes_into_t2_drain():
    text = (CASES / "loopgain_cells.spice").read_text()
    probed = loopgain.probed(text, "ccii_buffer", "buffer")
    assert "XT2 loop_output g x vss sg13_lv_nmos" in probed
    assert "vloop loop_output d4 dc 0 ac {loop_buffer_v}\niloop 0 loop_output dc 0 ac {loop_buffer_i}\n.ends ccii_buffer" in probed
    assert probed.replace("XT2 loop_output", "XT2 d4").replace(
        "vloop loop_output d4 dc 0 ac {loop_buffer_v}\niloop 0 loop_output dc 0 ac {loop_buffer_i}\n", ""
    ) == text


def test_circuits_take_the_probe():
    text = "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in loopgain.CONVEYORS.values())
    probed = loopgain.probed_netlist(text)
    assert probed.count("vloop loop_output d4") == 3
    assert probed.count("XT2 loop_output g x") == 3


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("XT2 d4 g x", "XT2 d5 g x", "drain on d5"),
        ("XT4 d4 d4 vdd", "XT4 d4 d5 vdd", "not the diode"),
        ("XT2 d4 g x vss", "XT2A d4 g x vss", "0 devices named XT2"),
        ("XI1 x vbn vss", "XI1 x vbn vss vss sg13_lv_nmos\nXT2 d4 g x", "2 devices named XT2"),
        ("XS1 d4 vbn vss", "XS1 d4 vbn g", "joins d4 to g"),
        ("XI1 x vbn", "XC1 d4 x cap_cmim w=1u l=1u\nXI1 x vbn", "joins d4 to x"),
        (".subckt ccii_buffer", ".subckt ccii_other", "0 subcircuits"),
    ],
)
def test_probe_refuses_a_changed_conveyor(old, new, message):
    text = (CASES / "loopgain_cells.spice").read_text()
    assert old in text
    with pytest.raises(loopgain.ProbeError, match=message):
        loopgain.probed(text.replace(old, new, 1), "ccii_buffer", "buffer")


def test_gate_on_d4_is_no_bypass():
    text = (CASES / "loopgain_cells.spice").read_text().replace("XI1 x vbn", "XT5 d5 d4 vdd vdd sg13_lv_pmos w=1u l=1u\nXI1 x vbn")
    assert "vloop" in loopgain.probed(text, "ccii_buffer", "buffer")


# held start-up node


def test_held_node_within_10_mv_passes():
    wave = measure.read_wrdata(CASES / "loopgain_held_start_good.txt", HELD)
    assert measure.held_start(wave.vectors["v(xdut.v2)"], 1.2) == pytest.approx(1.194)


@pytest.mark.parametrize("case", ["loopgain_held_start_off.txt", "loopgain_held_start_open.txt"])
def test_held_node_off_fails(case):
    wave = measure.read_wrdata(CASES / case, HELD)
    with pytest.raises(MeasurementError, match="initial condition"):
        measure.held_start(wave.vectors["v(xdut.v2)"], 1.2)


def test_held_node_low_rail():
    with pytest.raises(MeasurementError):
        measure.held_start([0.011, 0.0], 0.0)
    assert measure.held_start([-0.009, 0.0], 0.0) == pytest.approx(-0.009)


@pytest.mark.parametrize("values", [[], [math.nan, 1.2]])
def test_held_node_bad_input_fails(values):
    with pytest.raises(MeasurementError):
        measure.held_start(values, 1.2)


def test_held_record_without_the_node_fails():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "loopgain_held_start_good.txt", ["v(out)", "v(in)"])


# worst of the stability runs


def stability_logs(*names):
    return {name: (CASES / f"loopgain_stability_{name}.log").read_text() for name in names}


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_of_runs_in_both_orders(order):
    worst, missed = measure.worst_of_runs(stability_logs(*order), list(stability.NODES), 2, 20)
    assert worst["overshoot_pos_pct"] == (2.9, "slow_cold")
    assert worst["overshoot_neg_pct"] == (3.7, "tt")
    assert worst["overshoot_buffer_pct"] == (24.5, "slow_cold")
    assert missed == [("overshoot_buffer_pct", 24.5, "slow_cold")]


def test_worst_of_runs_within_the_limit():
    worst, missed = measure.worst_of_runs(stability_logs("tt"), list(stability.NODES), 1, 20)
    assert missed == []
    assert worst["overshoot_buffer_pct"] == (1.2, "tt")


@pytest.mark.parametrize(
    "names, runs, message",
    [
        (("tt", "failed"), 2, "printed 0 times"),
        (("tt", "garbled"), 2, "not a number"),
        (("tt",), 2, "1 run logs where 2"),
    ],
)
def test_worst_of_runs_bad_logs_fail(names, runs, message):
    with pytest.raises(MeasurementError, match=message):
        measure.worst_of_runs(stability_logs(*names), list(stability.NODES), runs, 20)


def test_stability_summary_exit_codes(capsys):
    logs = [str(CASES / f"loopgain_stability_{name}.log") for name in ("tt", "slow_cold")]
    assert stability.main(["1", logs[0]]) == 0
    assert "worst overshoot_neg_pct = 3.7" in capsys.readouterr().out
    assert stability.main(["2", *logs]) == 1
    assert "misses 20 %" in capsys.readouterr().out
    assert stability.main(["2", logs[0], str(CASES / "loopgain_stability_missing.log")]) == 1
    assert stability.main(["3", *logs]) == 1


# edge of the stability step


@pytest.mark.parametrize("text, value", [(None, 1e-9), ("1e-10", 1e-10), ("1e-09", 1e-9)])
def test_edge(monkeypatch, text, value):
    if text is None:
        monkeypatch.delenv("SIGNOFF_EDGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_EDGE", text)
    assert stability.edge() == value


@pytest.mark.parametrize("text", ["0.1n", "0", "-1e-9", "1e-6", "nan"])
def test_bad_edge_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_EDGE", text)
    with pytest.raises(loopgain.lowpass.BenchError):
        stability.edge()


def test_stability_deck_takes_the_edge():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    assert deck.count(".param edge=1n\n") == 1
    assert "{100n+edge}" in deck
