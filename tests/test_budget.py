import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import budget  # noqa: E402
import budget_model  # noqa: E402
from budget_model import BudgetError, Loads, Transistor  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(5, 10, 201)
MIRROR_HZ = 1e-3 / (2 * math.pi * 1e-12)


def transistor(**values):
    op = dict.fromkeys(budget_model.TRANSISTOR_PARAMETERS, 0.0)
    op.update(values)
    return op


# A conveyor with round numbers: G4 = 1 mS, k = gm3/G4 = 0.09, g1 = 0.1 mS,
# so the loop gain gm2 k/g1 is 0.9 and D = 0.1. With 1 mS on x the tracking
# gain is (gm2 a1/g1)/(b2 + G_x D) = 1/1.1.
def conveyor(**changes):
    devices = {
        "xt1": transistor(gm=1e-4),
        "xt2": transistor(gm=1e-3),
        "xt3": transistor(gm=9e-5),
        "xt4": transistor(gm=1e-3),
        "xt5": transistor(gm=9e-5),
        "xt5c": transistor(gm=1e-3),
        "xt6": transistor(gm=1e-3, gds=1e-5),
        "xt6c": transistor(gm=1e-3, gds=1e-5),
        "xt7": transistor(gm=1e-4),
        "xt8": transistor(gm=1e-4, gds=1e-6),
        "xi1": transistor(),
        "xi2": transistor(gds=1e-5),
        "xs1": transistor(),
    }
    for name, values in changes.items():
        devices[name] = transistor(**{**devices.get(name, {}), **values})
    return devices


def negative(**changes):
    extra = {
        "xt13": {"gm": 1e-3},
        "xt14": {"gm": 1e-3},
        "xt14c": {"gm": 1e-3},
        "xt15": {},
        "xt17": {},
        "xt18": {"gm": 1e-4},
        "xt19": {"gds": 1e-5},
        "xi3": {"gds": 2e-5},
        "xi4": {"gds": 2e-5},
        "xt2r": {"gm": 1e-3},
        "xi1r": {},
    }
    extra.update(changes)
    return conveyor(**extra)


BIAS = {name: transistor(gm=1e-4) for name in ("xp2", "xp3", "xm2")}
GATES = ["xt5c", "xt6c"]
NEG_GATES = ["xt5c", "xt14c"]
LOADS = Loads(g_x=1e-3, c_x=0.0, r_q=1e3)


# capacitances
def test_node_capacitance_and_coupling_by_hand():
    op = transistor(
        cgg=3.0, cgs=2.0, cgd=0.5, cgb=0.5, cdd=1.0, cdg=0.4, cds=0.4, cdb=0.2,
        csg=1.5, css=2.5, cgsol=0.1, cgdol=0.2, cjd=0.3, cjs=0.4,
    )
    # diode: cgg + cdd - cgd - cdg, the gate-source overlap and the drain junction
    assert budget_model.node_capacitance(op, "gd") == pytest.approx(3.5)
    assert budget_model.node_capacitance(op, "g") == pytest.approx(3.3)
    assert budget_model.node_capacitance(op, "s") == pytest.approx(3.0)
    assert budget_model.coupling(op, "g", "s") == pytest.approx(2.1)
    assert budget_model.coupling(op, "s", "g") == pytest.approx(1.6)
    assert budget_model.coupling(op, "d", "g") == pytest.approx(0.6)
    assert budget_model.coupling(op, "d", "s") == pytest.approx(0.4)


# DC forms
def test_tracking_and_x_resistance_by_hand():
    devices = conveyor()
    assert budget_model.tracking(devices, LOADS) == pytest.approx(1 / 11, rel=1e-9)
    assert budget_model.x_resistance(devices) == pytest.approx(100.0, rel=1e-9)

    # gds2 raises e to 1.01, D to 0.11 and b2 to 1.01 mS
    devices = conveyor(xt2={"gds": 1e-5})
    assert budget_model.tracking(devices, LOADS) == pytest.approx(0.12 / 1.12, rel=1e-9)
    assert budget_model.x_resistance(devices) == pytest.approx(0.11 / 1.01e-3, rel=1e-9)


def test_tracking_without_load_is_the_output_conductance_alone():
    devices = conveyor(xt2={"gds": 1e-5})
    assert budget_model.tracking(devices, Loads(g_x=0.0, c_x=0.0)) == pytest.approx(1e-5 / 1.01e-3, rel=1e-9)


def test_y_resistance_by_hand():
    # matched copies leave T8's drain conductance alone
    assert budget_model.y_resistance(conveyor(), LOADS) == pytest.approx(1e6, rel=1e-9)

    # T8 10 % strong returns 0.009 of i2 = 1 mA/1.1 more than T1 puts in
    devices = conveyor(xt8={"gm": 1.1e-4})
    assert budget_model.y_resistance(devices, LOADS) == pytest.approx(1 / (0.009e-3 / 1.1 + 1e-6), rel=1e-9)


def test_z_resistance_pos_by_hand():
    cascode = 1e-5 * 1e-5 / (1e-3 + 2e-5)
    assert budget_model.z_resistance_pos(conveyor()) == pytest.approx(1 / (1e-5 + cascode), rel=1e-9)


def test_z_resistance_neg_by_hand():
    # without T15 the sinks XI4 and XT19 stand alone
    devices = negative()
    assert budget_model.z_resistance_neg(devices) == pytest.approx(1 / 3e-5, rel=1e-9)

    # T15 passes XI3's 20 uS times 1/1.02 into n, where T13 shares it with
    # T6's 10 uS, and T14 returns it
    devices = negative(xt15={"gm": 1e-3})
    assert budget_model.z_resistance_neg(devices) == pytest.approx(1 / (3e-5 - 2e-5 / 1.02 / 1.01), rel=1e-9)


# poles
def test_x_pole_of_the_gate_node_by_hand():
    # 1 pF on g alone: the loop takes k gm2 G_x/(G_x + b2) = 45 uS of g1
    devices = conveyor(xt2={"gm": 1e-3, "cgg": 1e-12})
    response = budget_model.x_response(devices, LOADS, SWEEP)
    expected = (1e-4 - 0.09 * 1e-3 * 0.5) / (2 * math.pi * 1e-12)
    assert budget_model.pole(SWEEP, response) == pytest.approx(expected, rel=1e-3)


def test_x_response_at_low_frequency_is_the_tracking_gain():
    devices = conveyor(
        xt1={"gm": 1e-4, "cgg": 1e-13, "cgs": 8e-14},
        xt2={"gm": 1e-3, "gds": 1e-5, "cgg": 6e-13, "cgs": 5e-13, "css": 4e-13, "csg": 3e-13},
        xt4={"gm": 1e-3, "cgg": 1e-12},
    )
    loads = Loads(g_x=1e-3, c_x=2e-14)
    response = budget_model.x_response(devices, loads, [1.0])
    assert 1 - abs(response[0]) == pytest.approx(budget_model.tracking(devices, loads), rel=1e-6)


def test_mirror_pole_pos_by_hand():
    devices = conveyor(xt4={"gm": 1e-3, "cgg": 1e-12})
    pole = budget_model.mirror_pole_pos(devices, BIAS, GATES, LOADS, SWEEP)
    assert pole == pytest.approx(MIRROR_HZ, rel=1e-3)


def test_mirror_pole_buffer_by_hand():
    devices = conveyor(xt4={"gm": 1e-3, "cgg": 1e-12})
    pole = budget_model.mirror_pole_buffer(devices, LOADS, SWEEP)
    assert pole == pytest.approx(MIRROR_HZ, rel=1e-3)


def test_mirror_pole_neg_with_the_replica_by_hand():
    devices = negative(xt4={"gm": 1e-3, "cgg": 1e-12})
    assert budget_model.mirror_pole_neg(devices, BIAS, NEG_GATES, LOADS, SWEEP) == pytest.approx(MIRROR_HZ, rel=1e-3)

    # XI1R at 1/9 mS makes the replica take 0.1 mS of vg = 2 kOhm i_x, so
    # i_n = i_x (Hd4 - 0.2) and the -3 dB point moves to sqrt(0.32/0.28) times Hd4's
    devices = negative(xt4={"gm": 1e-3, "cgg": 1e-12}, xi1r={"gds": 1 / 9e3})
    pole = budget_model.mirror_pole_neg(devices, BIAS, NEG_GATES, LOADS, SWEEP)
    assert pole == pytest.approx(math.sqrt(0.32 / 0.28) * MIRROR_HZ, rel=1e-3)


def test_cascode_on_its_gate_line_by_hand():
    # gm/(gm + s(Cgs + Cs) + s^2 Cgs Cs/G) with Cgs = Cs = 0.1 pF, G = 0.1 mS
    s = 2j * np.pi * SWEEP
    copy = transistor()
    cascode = transistor(gm=1e-3, csg=1e-13, css=2e-13)
    on_line = budget_model.cascode_response(copy, cascode, (1e-4, 0.0), s)
    assert budget_model.pole(SWEEP, on_line) == pytest.approx(725.97e6, rel=1e-3)
    held = budget_model.cascode_response(copy, cascode, (1e6, 0.0), s)
    assert budget_model.pole(SWEEP, held) == pytest.approx(1e-3 / (2 * math.pi * 2e-13), rel=1e-3)


def test_design_figures_need_every_device():
    def poles(**changes):
        return conveyor(xt2={"gm": 1e-3, "cgg": 1e-12}, xt4={"gm": 1e-3, "cgg": 1e-12}, **changes)

    figures = budget_model.design_figures("pos", poles(), BIAS, GATES, LOADS, SWEEP)
    assert figures.r_x == pytest.approx(100.0, rel=1e-9)
    devices = poles()
    del devices["xt3"]
    with pytest.raises(BudgetError):
        budget_model.design_figures("pos", devices, BIAS, GATES, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("pos", poles(), {"xp2": BIAS["xp2"]}, GATES, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("neg", poles(), BIAS, NEG_GATES, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("other", poles(), BIAS, GATES, LOADS, SWEEP)


# netlist and operating point
def case_devices():
    return {
        "xt1": Transistor("sg13_lv_nmos", ["g", "g", "y", "vss"]),
        "xt4": Transistor("sg13_lv_pmos", ["d4", "d4", "vdd", "vdd"]),
    }


def test_transistors_from_netlist():
    subcircuits = budget_model.read_subcircuits((CASES / "budget_conveyor.spice").read_text())
    devices = budget_model.transistors(subcircuits, "core_cell")
    assert list(devices) == ["xt2", "xt1", "xt4", "xt5c"]
    assert devices["xt5c"] == Transistor("sg13_lv_pmos", ["d7", "vbpc", "d5", "vdd"])
    assert list(budget_model.instances(subcircuits, "core_cell", {"cap_cmim"})) == ["xcc"]
    for cell in ("broken_cell", "passive_cell", "missing_cell"):
        with pytest.raises(BudgetError):
            budget_model.transistors(subcircuits, cell)


def test_operating_point_from_log():
    values = budget_model.parse_reads((CASES / "budget_op.log").read_text())
    op = budget_model.operating_point(values, "xpos_y.xc", case_devices())
    assert op["xt1"]["gm"] == pytest.approx(1e-4)
    assert op["xt1"]["gds"] == pytest.approx(4e-6)
    assert op["xt4"]["cdg"] == pytest.approx(9.3e-14)
    assert "@n.xpos_y.xc.xt4.nsg13_lv_pmos[cjd]" in budget_model.operating_point_reads("xpos_y.xc", case_devices())


@pytest.mark.parametrize("case", ["budget_op_garbled.log", "budget_op_nan.log", "budget_op_missing.log", "empty.txt"])
def test_bad_operating_point_fails(case):
    with pytest.raises(BudgetError):
        values = budget_model.parse_reads((CASES / case).read_text())
        budget_model.operating_point(values, "xpos_y.xc", case_devices())


def test_passive_reads():
    assert budget.passive_read("rppd", "xpos_y.xr1") == "@n.xpos_y.xr1.nr1[r_dc]"
    assert budget.passive_read("cap_cmim", "xbuffer_y.xc.xcc") == "@c.xbuffer_y.xc.xcc.c1[capacitance]"
    assert budget.passive_read("c", "xbuffer_y.cload") == "@c.xbuffer_y.cload[capacitance]"
    with pytest.raises(BudgetError):
        budget.passive_read("inductor", "xpos_y.l1")


# readings of the ngspice side
def test_readings_and_bad_input():
    assert budget_model.tracking_error(np.array([0.95 + 0.0j]), np.array([1.0 + 0.0j])) == pytest.approx(0.05)
    current = np.array([1e-5 + 3e-5j])
    assert budget_model.parallel_resistance(np.array([1.0 + 0j]), current, "y") == pytest.approx(1e5)
    with pytest.raises(BudgetError):
        budget_model.parallel_resistance(np.array([1.0 + 0j]), np.array([3e-5j]), "y")
    with pytest.raises(BudgetError):
        budget_model.tracking_error(np.array([np.nan]), np.array([1.0]))


def synthetic_vectors(conveyor, epsilon, r_x, r_y, r_z, x_pole, mirror_pole):
    names = budget.benches(conveyor)
    drive, inject = names["drive"], names["inject"]
    v_x = (1 - epsilon) / (1 + 1j * SWEEP / x_pole)
    i_x = v_x / 1e3
    mirror = 1 / (1 + 1j * SWEEP / mirror_pole)
    vectors = {
        f"v({drive}.y)": np.ones_like(SWEEP, dtype=complex),
        f"v({drive}.xc)": v_x,
        f"i(v.{drive}.vy)": -np.full(SWEEP.shape, 1 / r_y, dtype=complex),
        f"i(v.{drive}.vmx)": i_x,
        f"i(v.{inject}.vmx)": np.full(SWEEP.shape, 0.01, dtype=complex),
        f"v({inject}.xc)": np.full(SWEEP.shape, 0.99 * r_x, dtype=complex),
    }
    if "hold" in names:
        vectors[f"i(v.{drive}.vmz)"] = -i_x * mirror
        vectors[f"v({names['hold']}.zc)"] = np.ones_like(SWEEP, dtype=complex)
        vectors[f"i(v.{names['hold']}.vmz)"] = -np.full(SWEEP.shape, 1 / r_z, dtype=complex)
    else:
        vectors[f"v({inject}.xc.d4)"] = -0.99 * mirror / 4e-3
    return vectors


@pytest.mark.parametrize("conveyor", ["neg", "buffer"])
def test_conveyor_figures_from_known_responses(conveyor):
    r_z = 4e4 if conveyor == "neg" else None
    vectors = synthetic_vectors(conveyor, 0.06, 30.0, 9e4, r_z, 70e6, 250e6)
    figures = budget.conveyor_figures(conveyor, SWEEP, vectors, 1.0)
    assert figures.epsilon == pytest.approx(0.06, rel=1e-4)
    assert figures.r_x == pytest.approx(30.0, rel=1e-9)
    assert figures.r_y == pytest.approx(9e4, rel=1e-9)
    assert figures.x_pole_hz == pytest.approx(70e6, rel=1e-3)
    assert figures.mirror_pole_hz == pytest.approx(250e6, rel=1e-3)
    if r_z is None:
        assert figures.r_z is None
    else:
        assert figures.r_z == pytest.approx(r_z, rel=1e-9)


def test_conveyor_figures_missing_vector_fails():
    vectors = synthetic_vectors("pos", 0.06, 30.0, 9e4, 1e4, 70e6, 250e6)
    del vectors["i(v.xpos_z.vmz)"]
    with pytest.raises(BudgetError):
        budget.conveyor_figures("pos", SWEEP, vectors, 1.0)


# worst error
def test_worst_error_in_both_orders():
    assert budget_model.worst_error({"a": (1.3, 1.0), "b": (0.9, 1.0)}) == ("a", pytest.approx(30.0))
    assert budget_model.worst_error({"a": (0.9, 1.0), "b": (1.3, 1.0)}) == ("b", pytest.approx(30.0))
    assert budget_model.worst_error({"a": (0.75, 1.0), "b": (1.1, 1.0)}) == ("a", pytest.approx(25.0))


@pytest.mark.parametrize("pairs", [{}, {"a": (1.0, 0.0)}, {"a": (math.nan, 1.0)}, {"a": (1.0, math.inf)}])
def test_worst_error_bad_input_fails(pairs):
    with pytest.raises(BudgetError):
        budget_model.worst_error(pairs)


# CMOS Current Conveyor, section 5.3, worked values
def chapter_devices(gm, gd):
    return {
        f"xt{index}": transistor(gm=gm.get(index, 1e-4), gds=gd.get(index, 1e-7), cgs=1e-13)
        for index in range(1, 9)
    }


def test_chapter_forms_against_worked_values():
    gm = {2: 2.51e-4, 3: 1.93e-4, 4: 1.93e-4, 8: 2.52e-4}
    gd = {1: 1.01e-7, 2: 1.01e-7, 5: 1.02e-7, 7: 1.02e-7}
    figures = budget_model.chapter_figures(chapter_devices(gm, gd), 1e-3)
    assert figures.r_x == pytest.approx(3.7, abs=0.05)
    assert figures.r_y == pytest.approx(9.8e6, rel=0.01)
    assert figures.mirror_pole_hz == pytest.approx(1.93e-4 / (2 * math.pi * 4e-13), rel=1e-9)


def test_chapter_epsilon_hand_value():
    devices = chapter_devices({2: 1.0, 3: 1.0, 4: 2.0}, {1: 0.1, 2: 0.2, 4: 0.1})
    assert budget_model.chapter_figures(devices, 0.5).epsilon == pytest.approx(0.4, rel=1e-12)
    del devices["xt8"]
    with pytest.raises(BudgetError):
        budget_model.chapter_figures(devices, 0.5)
