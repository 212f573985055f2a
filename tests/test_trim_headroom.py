import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget_model  # noqa: E402
import filter_model  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import trim_headroom  # noqa: E402
import trim_headroom_table  # noqa: E402
from filter_model import ModelError  # noqa: E402
from test_model import butterworth, circuit_texts  # noqa: E402

BANK = """.subckt trim_bank common switched t3 t2 t1 t0 vss
XC0_1 common switched cap_cmim w=10u l=10u
XC0_2 common switched cap_cmim w=10u l=10u
XC1_1 common n0 cap_cmim w=5u l=5u
XS0 n0 t0 switched vss sg13_lv_nmos w=20u l=0.13u ng=2
XC2_1 common n1 cap_cmim w=5u l=5u
XC2_2 common n1 cap_cmim w=5u l=5u
XC3_1 common n2 cap_cmim w=7u l=7u
XC4_1 common n3 cap_cmim w=9u l=9u
.ends
"""
ROOT = Path(__file__).resolve().parent.parent
SMALL = ("l=5u", "w=5u")
SEVEN = ("l=7u", "w=7u")
NINE = ("l=9u", "w=9u")
LARGE = ("l=10u", "w=10u")
FARADS = {LARGE: 1e-12, SMALL: 0.1e-12, SEVEN: 0.4e-12, NINE: 0.8e-12}


# bank units
def test_units_are_counted_by_bit_and_size():
    units = trim_headroom.mim_units(BANK)
    assert units == {(None, LARGE): 2, (0, SMALL): 1, (1, SMALL): 2, (2, SEVEN): 1, (3, NINE): 1}


def test_mim_capacitance_counts_the_closed_bits_only():
    units = trim_headroom.mim_units(BANK)
    assert trim_headroom.mim_capacitance(units, FARADS, 0) == pytest.approx(2e-12)
    assert trim_headroom.mim_capacitance(units, FARADS, 1) == pytest.approx(2.1e-12)
    assert trim_headroom.mim_capacitance(units, FARADS, 2) == pytest.approx(2.2e-12)
    assert trim_headroom.mim_capacitance(units, FARADS, 5) == pytest.approx(2.5e-12)
    assert trim_headroom.mim_capacitance(units, FARADS, 15) == pytest.approx(3.5e-12)


@pytest.mark.parametrize("text", [BANK.replace("common n3", "common n9"), BANK.replace("n2 cap_cmim", "x2 cap_cmim"),
                                  BANK.replace("common switched cap_cmim", "common n1 cap_cmim")])
def test_bank_without_its_five_parts_fails(text):
    with pytest.raises(ModelError):
        trim_headroom.mim_units(text)


CAPACITORS = [("xlossy_xc1_n3", "vss", 100e-15), ("v1", "xlossy_xc1_n3", 10e-15), ("xintegrator_xc2_n0", "v2", 20e-15),
              ("xintegrator_xc2_n0", "xintegrator_xc2_n1", 5e-15), ("v1", "vss", 1e-12), ("v2", "xlossy_x1", 3e-15)]


def test_bit_node_wiring_lands_on_every_bench_copy_of_its_bank():
    circuit = model.filter_circuit(circuit_texts())
    roles = {role: index for index, (_, role, _) in enumerate(circuit.passives)}
    lines = trim_headroom.bit_node_lines(circuit, [0, 15], CAPACITORS)

    # c1 sits between v1 and in and is driven from both, c2 from v2 alone
    c1, c2 = roles["c1"], roles["c2"]
    assert f"cbit{c1}_15_1_0 x{c1}_15_1_0.n3 0 1e-13" in lines
    assert f"cbit{c1}_15_1_1 p{c1}_15_1_0 x{c1}_15_1_0.n3 1e-14" in lines
    assert f"cbit{c2}_0_0_0 x{c2}_0_0_0.n0 p{c2}_0_0_0 2e-14" in lines
    assert f"cbit{c2}_0_0_1 x{c2}_0_0_0.n0 x{c2}_0_0_0.n1 5e-15" in lines
    assert len(lines) == 2 * 2 * 2 + 2 * 2
    assert not any("1e-12" in line or "3e-15" in line for line in lines)


def test_bit_node_capacitors_leave_the_node_loads():
    loads = trim_headroom.node_loads(CAPACITORS)
    assert loads == {"v1": 1e-12, "v2": 3e-15, "xlossy_x1": 3e-15}


def test_capacitors_of_the_core_are_read_or_fail():
    assert trim_headroom.capacitors("X1 a b c d sg13_lv_nmos\nCw0 V1 vss 2e-15\n") == [("v1", "vss", 2e-15)]
    for line in ("Cw0 v1 vss", "Cw0 v1 vss 2f", "Cw0 v1 vss -1e-15", "Cw0 v1 vss 1e-15 m=2"):
        with pytest.raises(lowpass.BenchError):
            trim_headroom.capacitors(line)


# the model with one contribution at a time
def bank_of(code, base=10e-12, least=0.4e-12):
    return base + code * least


def windows(wire_v1=0.0, x_pole_hz=math.inf, bit_load=0.0, l_x=0.0):
    ideal = butterworth(r_source=0.0)
    conveyors = {"pos": ideal.pos._replace(x_pole_hz=x_pole_hz, l_x=l_x), "neg": ideal.neg._replace(x_pole_hz=x_pole_hz, l_x=l_x),
                 "buffer": ideal.buffer}
    mim = [{"c1": bank_of(code), "c2": bank_of(code)} for code in range(16)]
    full = [ideal.passives._replace(c1=bank_of(code) + bit_load, c2=bank_of(code) + bit_load) for code in range(16)]
    shunts = [dict.fromkeys(model.SHUNTS.values(), 0.0) for _ in range(16)]
    return trim_headroom.split(full, shunts, mim, {"v1": wire_v1}, conveyors)[0]


def test_mim_alone_gives_the_capacitance_ratio():
    figures = windows()
    assert figures["mim"].span == pytest.approx(bank_of(15) / bank_of(0), rel=2e-3)
    assert figures["mim"].step_pct == pytest.approx(100 * 0.4 / 10.0, rel=2e-2)
    for name in trim_headroom.VARIANTS:
        assert figures[name].span == pytest.approx(figures["mim"].span, rel=1e-9)


def test_whole_model_is_the_model_with_its_wiring():
    ideal = butterworth(r_source=0.0)
    conveyors = {"pos": ideal.pos._replace(x_pole_hz=200e6, c_z=0.1e-12), "neg": ideal.neg._replace(c_y=0.2e-12),
                 "buffer": ideal.buffer}
    full = ideal.passives._replace(c1=bank_of(3) + 0.1e-12, c_z1=0.3e-12, c_in=0.05e-12)
    shunts = {**dict.fromkeys(model.SHUNTS.values(), 0.0), "c_z1": 0.1e-12}
    wires = {"v1": 0.2e-12, "v2": 0.4e-12, "in": 0.01e-12}
    found = trim_headroom.variant("all", full, shunts, {"c1": bank_of(3), "c2": bank_of(3)}, wires, conveyors)
    assert found.passives == model.with_wiring(full, wires)
    assert (found.pos, found.neg, found.buffer) == (conveyors["pos"], conveyors["neg"], conveyors["buffer"])


def test_each_switch_takes_off_its_own_part():
    ideal = butterworth(r_source=0.0)
    conveyors = {"pos": ideal.pos._replace(x_pole_hz=200e6, c_z=0.1e-12, c_y=0.07e-12),
                 "neg": ideal.neg._replace(c_y=0.2e-12, l_x=1e-8), "buffer": ideal.buffer._replace(c_y=0.03e-12)}
    full = ideal.passives._replace(c1=11e-12, c2=12e-12, c_z1=0.3e-12, c_z2=0.5e-12, c_in=0.05e-12)
    shunts = {**dict.fromkeys(model.SHUNTS.values(), 0.0), "c_z1": 0.1e-12, "c_z2": 0.2e-12}
    wires = {"v1": 0.2e-12, "v2": 0.4e-12, "in": 0.01e-12}
    mim = {"c1": 10e-12, "c2": 10.5e-12}

    def build(name):
        return trim_headroom.variant(name, full, shunts, mim, wires, conveyors)

    assert build("v1").passives.c_z1 == pytest.approx(0.1e-12) and build("v1").neg.c_y == 0.0
    assert build("v1").passives.c_z2 == pytest.approx(0.7e-12) and build("v1").pos.c_y == 0.07e-12
    assert build("v2").passives.c_z2 == pytest.approx(0.2e-12) and build("v2").pos.c_y == build("v2").buffer.c_y == 0.0
    assert build("bit_nodes").passives.c1 == 10e-12 and build("bit_nodes").passives.c_z1 == pytest.approx(0.4e-12)
    assert build("z_pole").pos.c_z == 0.0 and build("z_pole").pos.x_pole_hz == 200e6
    assert math.isinf(build("x_pole").pos.x_pole_hz) and build("x_pole").pos.c_z == 0.1e-12
    assert math.isinf(build("excess_phase").pos.x_pole_hz) and build("excess_phase").pos.c_z == 0.0
    assert build("x_inductance").neg.l_x == 0.0 and build("x_inductance").neg.c_y == 0.2e-12
    assert build("other").passives.c_in == 0.0 and build("other").neg.epsilon == 0.0 and build("other").neg.l_x == 1e-8
    mim_only = build("mim")
    assert mim_only.passives.c1 == 10e-12 and mim_only.passives.c2 == 10.5e-12
    assert mim_only.passives.c_z1 == mim_only.passives.c_z2 == mim_only.passives.c_in == 0.0
    assert mim_only.pos.c_z == mim_only.neg.c_y == mim_only.pos.epsilon == 0.0 and math.isinf(mim_only.pos.x_pole_hz)


def test_wiring_on_v1_is_switched_off_in_its_own_row():
    figures = windows(wire_v1=2e-12)
    ideal = butterworth(r_source=0.0, c_z1=2e-12)
    direct, _ = trim_headroom.window([ideal._replace(passives=ideal.passives._replace(c1=bank_of(code), c2=bank_of(code)))
                                      for code in range(16)])
    assert figures["all"].span == pytest.approx(direct.span, rel=1e-9)
    assert abs(figures["all"].span - figures["mim"].span) > 5e-3
    assert figures["v1"].span == pytest.approx(figures["mim"].span, rel=1e-9)
    for name in ("v2", "bit_nodes", "excess_phase", "other"):
        assert figures[name].span == pytest.approx(figures["all"].span, rel=1e-9)


def test_bit_node_load_is_its_own_contribution():
    figures = windows(bit_load=1e-12)
    assert figures["all"].span < figures["mim"].span - 0.02
    assert figures["bit_nodes"].span == pytest.approx(figures["mim"].span, rel=1e-9)
    assert figures["excess_phase"].span == pytest.approx(figures["all"].span, rel=1e-9)


def test_x_pole_is_switched_off_with_the_excess_phase():
    figures = windows(x_pole_hz=100e6)
    assert abs(figures["all"].span - figures["mim"].span) > 1e-3
    for name in ("x_pole", "excess_phase"):
        assert figures[name].span == pytest.approx(figures["mim"].span, rel=1e-9)
    for name in ("mirror_pole", "z_pole", "v1"):
        assert figures[name].span == pytest.approx(figures["all"].span, rel=1e-9)


def test_x_inductance_is_switched_off_in_its_own_row():
    figures = windows(l_x=1e-6)
    assert figures["all"].span > figures["mim"].span + 0.02
    assert figures["x_inductance"].span == pytest.approx(figures["mim"].span, rel=1e-9)
    for name in ("excess_phase", "other"):
        assert figures[name].span == pytest.approx(figures["all"].span, rel=1e-9)


def test_ideal_conveyor_keeps_the_sign_of_its_current_gain():
    measured = butterworth().neg._replace(alpha=-0.97, epsilon=0.05, c_z=1e-13, r_z=1e5)
    ideal = trim_headroom.ideal_conveyor(measured)
    assert ideal.alpha == -1.0 and ideal.epsilon == 0.0 and ideal.c_z == 0.0 and math.isinf(ideal.r_z)


def test_unknown_contribution_fails():
    ideal = butterworth()
    with pytest.raises(ModelError):
        trim_headroom.variant("c3", ideal.passives, dict.fromkeys(model.SHUNTS.values(), 0.0), {"c1": 1e-11, "c2": 1e-11},
                              {}, {"pos": ideal.pos, "neg": ideal.neg, "buffer": ideal.buffer})


# headroom over the swing
def sine(phase=0.0):
    time = np.linspace(1e-6, 3e-6, 2001)
    return time, 0.32 + 0.1 * np.sin(2 * np.pi * 1e6 * time + phase)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_peak_and_trough_of_the_last_period(phase):
    time, level = sine(phase)
    peak, trough = trim_headroom.swing_points(time, level, 1e-6)
    assert level[peak] == pytest.approx(0.42, abs=1e-6) and level[trough] == pytest.approx(0.22, abs=1e-6)
    assert time[peak] >= 2e-6 and time[trough] >= 2e-6
    assert (time[peak] < time[trough]) == (phase == 0.0)


def test_swing_shorter_than_a_period_or_garbled_fails():
    time, level = sine()
    with pytest.raises(measure.MeasurementError):
        trim_headroom.swing_points(time[:500], level[:500], 1e-6)
    level[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        trim_headroom.swing_points(time, level, 1e-6)
    with pytest.raises(measure.MeasurementError):
        trim_headroom.swing_points(time, level[:-1], 1e-6)


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_worst_finger_group_stands_for_its_device(first, second):
    vectors = {"m_neg_xt3p_x1": np.array([first, 0.3]), "m_neg_xt3p_x2": np.array([second, 0.1]),
               "m_pos_xt2": np.array([0.2, 0.25])}
    worst = trim_headroom.worst_at(vectors, list(vectors), 0)
    assert worst == {"neg_xt3p": -0.02, "pos_xt2": 0.2}
    assert trim_headroom.worst_at(vectors, list(vectors), 1)["neg_xt3p"] == 0.1


def test_only_the_table_devices_are_chosen():
    assert trim_headroom.chosen("m_neg_xt14c_x12")
    assert trim_headroom.chosen("m_pos_xi2")
    assert not trim_headroom.chosen("m_pos_xi1")
    assert not trim_headroom.chosen("m_buffer_xt2")
    assert not trim_headroom.chosen("m_pos_xt3p")


def test_sinks_on_the_same_nets_share_one_margin():
    cells = budget_model.read_subcircuits(*[(ROOT / "circuits" / f"{cell}.spice").read_text()
                                            for cell in ("ccii_pos", "ccii_neg", "ccii_buffer", "bias_tree")])
    shared = trim_headroom.stand_ins(cells)
    assert shared[("neg", "xt19")] == "xi4"
    assert ("pos", "xi2") not in shared and ("neg", "xi4") not in shared


def test_body_share_of_vgs():
    assert trim_headroom.body_share(0.5, 0.4) == pytest.approx(0.2)
    assert trim_headroom.body_share(0.4, 0.5) == pytest.approx(-0.25)
    with pytest.raises(measure.MeasurementError):
        trim_headroom.body_share(-0.5, 0.4)


def test_gate_and_x_nodes_of_the_drawn_and_the_schematic_core():
    drawn = trim_headroom.level_nodes(True)
    assert drawn["x_pos"] == "xdut.xcore.xlossy_x1" and drawn["g_neg"] == "xdut.xcore.xintegrator_xconveyor_g"
    assert drawn["y_pos"] == "xdut.v2" and drawn["y_neg"] == "xdut.xcore.v1"
    assert trim_headroom.level_nodes(False)["x_neg"] == "xdut.xcore.xintegrator.x2"


def circuit_cells(neg=None):
    texts = [(ROOT / "circuits" / f"{cell}.spice").read_text() for cell in ("ccii_pos", "ccii_neg", "ccii_buffer", "bias_tree")]
    if neg:
        texts[1] = neg(texts[1])
    return budget_model.read_subcircuits(*texts)


def test_copies_of_t1_take_its_size():
    cells = circuit_cells(lambda text: text.replace("XT1 g g y vss sg13_lv_nmos w=16u", "XT1 g g y vss sg13_lv_nmos w=8u"))
    assert trim_headroom.t1_size(cells, "pos") == "w=16u l=1u ng=4"
    assert trim_headroom.t1_size(cells, "neg") == "w=8u l=1u ng=4"
    with pytest.raises(lowpass.BenchError):
        trim_headroom.t1_size(circuit_cells(lambda text: text.replace("XT1 ", "XT1X ")), "neg")


def test_a_missing_device_fails():
    trim_headroom.expected(circuit_cells())
    with pytest.raises(lowpass.BenchError):
        trim_headroom.expected(circuit_cells(lambda text: text.replace("XT14C z vbpc", "* XT14C z vbpc")))


def test_supply_of_the_deck_is_read_once():
    assert trim_headroom.supply("t\n.param vdd=1.08\n") == pytest.approx(1.08)
    for text in ("t\n", "t\n.param vdd=1.08\n.param vdd=1.32\n"):
        with pytest.raises(lowpass.BenchError):
            trim_headroom.supply(text)


# the three corners' table
def corner_log(step, span=1.7, margin=10.0, vdd=1.2):
    names = [f"transistor_span = {span}", f"transistor_step_pct = {step}"]
    for name, _ in trim_headroom_table.MODELS:
        names += [f"model_{name}_span = {span}", f"model_{name}_step_pct = {step}"]
    for name in ("excess_phase",) + trim_headroom.CONTRIBUTIONS:
        names += [f"share_{name}_span = -0.01", f"share_{name}_step_pct = 0.02"]
    for temp in trim_headroom.TEMPERATURES:
        label = trim_headroom.temperature_label(temp)
        names.append(f"vdd_{label}_v = {vdd}")
        for block, devices in trim_headroom.HEADROOM_DEVICES.items():
            for device in devices:
                for index, point in enumerate(trim_headroom.POINTS):
                    names.append(f"margin_{block}_{device}_{point}_{label}_mv = {margin + index}")
            names += [f"y_{block}_peak_{label}_v = 0.42", f"g_{block}_peak_{label}_v = 0.9",
                      f"vgs1_{block}_{label}_mv = 500", f"vgs1_tied_{block}_{label}_mv = 460",
                      f"body_share_{block}_{label}_pct = 8"]
    return "point at [27.0] C\n" + "\n".join(names) + "\n"


def write_logs(folder, steps):
    arguments = []
    for corner, step in zip(trim_headroom_table.CORNERS, steps):
        path = folder / f"{corner}.log"
        path.write_text(corner_log(step))
        arguments.append(f"{corner}={path}")
    return arguments


@pytest.mark.parametrize("steps", [{"tt": 4.3, "slow_cold": 4.644, "fast_hot": 4.4},
                                   {"tt": 4.644, "slow_cold": 4.3, "fast_hot": 4.4}])
def test_step_ratio_is_the_largest_over_the_least(steps):
    assert trim_headroom_table.step_ratio(steps) == pytest.approx(1.08)


@pytest.mark.parametrize("steps", [{"tt": 4.3, "fast_hot": 0.0}, {"tt": 4.3}, {"tt": 4.3, "fast_hot": math.nan}])
def test_step_ratio_of_no_step_fails(steps):
    with pytest.raises(trim_headroom_table.TableError):
        trim_headroom_table.step_ratio(steps)


def test_table_of_three_logs(tmp_path, capsys):
    trim_headroom_table.main(write_logs(tmp_path, [4.3, 4.644, 4.4]))
    text = capsys.readouterr().out
    assert "1.080" in text and "4.644" in text
    assert "tt at 1.2 V" in text
    line = next(each for each in text.splitlines() if each.startswith("neg T14C"))
    assert line.split()[2:] == ["10.0", "11.0", "12.0", "13.0"] * 2


def test_log_missing_or_garbled_fails(tmp_path):
    arguments = write_logs(tmp_path, [4.3, 4.644, 4.4])
    with pytest.raises(trim_headroom_table.TableError):
        trim_headroom_table.main(arguments[:2])
    with pytest.raises(trim_headroom_table.TableError):
        trim_headroom_table.main(arguments[:2] + [f"fast_hot={tmp_path / 'none.log'}"])
    path = tmp_path / "fast_hot.log"
    garbled = [corner_log(4.4).replace("transistor_step_pct = 4.4", "transistor_step_pct = 4,4"),
               corner_log(4.4).replace("margin_neg_xt19_x_trough_125c_mv = 13.0\n", ""),
               corner_log(4.4).replace("margin_neg_xt14c_y_peak_m40c_mv = 10.0\n", ""),
               corner_log(4.4) + "transistor_span = 1.7\n",
               corner_log(4.4).replace("vdd_125c_v = 1.2", "vdd_125c_v = 1.32")]
    for text in garbled:
        path.write_text(text)
        with pytest.raises(trim_headroom_table.TableError):
            trim_headroom_table.main(arguments)
