import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import budget  # noqa: E402
import budget_model  # noqa: E402
from budget_model import BudgetError, Cascode, Loads, Transistor, Wiring  # noqa: E402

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
        "xt20": {"gm": 1e-4},
        "xt21": {},
    }
    extra.update(changes)
    return conveyor(**extra)


BIAS = {name: transistor(gm=1e-4) for name in ("xp2", "xp3", "xm2")}
BIAS["xn0"] = transistor(gm=1e-3)
BIAS["xp1"] = transistor()
WIRING = Wiring(
    {"xt5c": Cascode("xt5", "d4", "d7"), "xt6c": Cascode("xt6", "d4", "z")},
    {"xi1": "x", "xi2": "z", "xs1": "d4"},
)
NEG_WIRING = Wiring(
    {"xt5c": Cascode("xt5", "d4", "d7"), "xt14c": Cascode("xt14", "n", "z")},
    {"xi1": "x", "xi1r": "xr", "xi3": "zr", "xi4": "z", "xt21": "d20", "xt19": "z", "xs1": "d4"},
)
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
    response = budget_model.x_response(devices, BIAS, WIRING.cascodes, LOADS, SWEEP)
    expected = (1e-4 - 0.09 * 1e-3 * 0.5) / (2 * math.pi * 1e-12)
    assert budget_model.pole(SWEEP, response) == pytest.approx(expected, rel=1e-3)


def test_x_response_at_low_frequency_is_the_tracking_gain():
    devices = conveyor(
        xt1={"gm": 1e-4, "cgg": 1e-13, "cgs": 8e-14},
        xt2={"gm": 1e-3, "gds": 1e-5, "cgg": 6e-13, "cgs": 5e-13, "css": 4e-13, "csg": 3e-13},
        xt4={"gm": 1e-3, "cgg": 1e-12},
    )
    loads = Loads(g_x=1e-3, c_x=2e-14)
    response = budget_model.x_response(devices, BIAS, WIRING.cascodes, loads, [1.0])
    assert 1 - abs(response[0]) == pytest.approx(budget_model.tracking(devices, loads), rel=1e-6)


def test_mirror_pole_pos_by_hand():
    devices = conveyor(xt4={"gm": 1e-3, "cgg": 1e-12})
    pole = budget_model.mirror_pole_pos(devices, BIAS, WIRING.cascodes, LOADS, SWEEP)
    assert pole == pytest.approx(MIRROR_HZ, rel=1e-3)


def test_mirror_pole_buffer_by_hand():
    devices = conveyor(xt4={"gm": 1e-3, "cgg": 1e-12})
    pole = budget_model.mirror_pole_buffer(devices, BIAS, WIRING.cascodes, LOADS, SWEEP)
    assert pole == pytest.approx(MIRROR_HZ, rel=1e-3)


def test_mirror_pole_neg_with_the_replica_by_hand():
    devices = negative(xt4={"gm": 1e-3, "cgg": 1e-12})
    assert budget_model.mirror_pole_neg(devices, BIAS, NEG_WIRING, LOADS, SWEEP) == pytest.approx(MIRROR_HZ, rel=1e-3)

    # XI1R at 1/9 mS makes the replica take 0.1 mS of vg = 2 kOhm i_x, so
    # i_n = i_x (Hd4 - 0.2) and the -3 dB point moves to sqrt(0.32/0.28) times Hd4's
    devices = negative(xt4={"gm": 1e-3, "cgg": 1e-12}, xi1r={"gds": 1 / 9e3})
    pole = budget_model.mirror_pole_neg(devices, BIAS, NEG_WIRING, LOADS, SWEEP)
    assert pole == pytest.approx(math.sqrt(0.32 / 0.28) * MIRROR_HZ, rel=1e-3)


# the cascode line: one cascode whose source pulls the line through
# Cgs = 0.1 pF, G = 0.1 mS. Its source node has Y = gm + s Csg, so the line's
# pull-back cancels its own capacitance, the line reads s C i/(Y G) and the
# cascode passes gm i/Y.
def test_cascode_line_by_hand():
    s = 2j * np.pi * np.array([1e7, 1e9])
    devices = {"xt6": transistor(gm=1e-3), "xt6c": transistor(gm=1e-3, cgg=1e-13, cgs=1e-13, csg=1e-13, css=1e-13)}
    cascodes = {"xt6c": Cascode("xt6", "d4", "z")}
    bias = {"xp2": transistor(gm=2e-4), "xp3": transistor(gm=2e-4), "xm2": transistor()}
    line, sources = budget_model.line_response(devices, bias, cascodes, {"d4": 1.0}, s)
    admittance = 1e-3 + s * 1e-13
    assert line == pytest.approx(-s * 1e-13 * 1e-3 / (admittance * 1e-4), rel=1e-9)
    assert sources["xt6c"] == pytest.approx(-1e-3 / admittance * (1 + s * 1e-13 / 1e-4), rel=1e-9)
    passed = budget_model.cascode_current(devices["xt6c"], sources["xt6c"], line, s)
    assert passed == pytest.approx(-1e-6 / admittance, rel=1e-9)


# A cascode out of saturation (gds = gm) passes half of its drain's swing to
# its source, and its gate-drain overlap of 0.1 pF lifts the line by
# s C/(G + s C), which the source then follows by gm/Y.
def test_cascode_with_a_moving_drain_by_hand():
    s = 2j * np.pi * np.array([1e7, 1e9])
    devices = {"xt3": transistor(gm=1e-3), "xt3p": transistor(gm=1e-3, gds=1e-3, cgdol=1e-13)}
    cascodes = {"xt3p": Cascode("xt3", "d4", "g")}
    bias = {"xp2": transistor(gm=2e-4), "xp3": transistor(gm=2e-4), "xm2": transistor()}
    line, sources = budget_model.line_response(devices, bias, cascodes, {"g": 1.0}, s)
    assert line == pytest.approx(s * 1e-13 / (1e-4 + s * 1e-13), rel=1e-9)
    assert sources["xt3p"] == pytest.approx(0.5 * (1 + line), rel=1e-9)


# T6's gate-drain overlap of 0.1 pF with its drain on T6C: at low frequency
# d6 swings -gm6/(gm6c + gds6c + gds6) = -1/1.02 of d4, so the overlap counts
# once more than in Cd4
def test_mirror_miller_by_hand():
    s = 2j * np.pi * np.array([1e5, 1e9])
    devices = conveyor(xt6={"gm": 1e-3, "gds": 1e-5, "cgdol": 1e-13})
    assert budget_model.mirror_capacitance(devices) == pytest.approx(1e-13)
    admittance = budget_model.mirror_admittance(devices, BIAS, WIRING.cascodes, s)
    swing = -(1e-3 - s * 1e-13) / (1.02e-3 + s * 1e-13)
    assert admittance == pytest.approx(1e-3 + s * 1e-13 * (1 - swing), rel=1e-9)
    assert admittance[0].imag / s[0].imag == pytest.approx(1e-13 * (1 + 1 / 1.02), rel=1e-6)


# bulk on source
def test_bulk_on_source_by_hand():
    op = transistor(
        gm=1e-3, gmb=2e-4, cgs=2.0, cgb=0.5, csg=1.5, cbg=0.4, css=2.5, cbb=1.0, csb=0.3, cbs=0.2,
        cdd=1.0, cds=0.4, cdb=0.2, cgsol=0.2, cgdol=0.1, cjs=0.4, cjd=0.3,
    )
    folded = budget_model.bulk_on_source(op)
    assert folded["gmb"] == 0.0
    assert folded["gm"] == op["gm"]
    # gate to source and bulk: cgs + cgb and the overlap
    assert budget_model.coupling(folded, "g", "s") == pytest.approx(2.7)
    assert budget_model.coupling(folded, "s", "g") == pytest.approx(2.1)
    # css + cbb - csb - cbs, the overlap and the drain junction, not the source's
    assert budget_model.node_capacitance(folded, "s") == pytest.approx(3.5)
    # the drain junction now couples drain and source
    assert budget_model.coupling(folded, "d", "s") == pytest.approx(0.9)
    assert budget_model.node_capacitance(folded, "d") == pytest.approx(1.4)
    assert all(folded[f"c{row}b"] == 0.0 and folded[f"cb{row}"] == 0.0 for row in "dgsb")


# the sink line and followers
def test_sink_line_by_hand():
    s = 2j * np.pi * np.array([1e6, 1e9])
    devices = {"xi1": transistor(cgdol=1e-13), "xi1r": transistor(cgdol=2e-13), "xi4": transistor(cgg=5e-13)}
    bias = {"xn0": transistor(gm=1e-3), "xp1": transistor(gds=1e-5)}
    sinks = {"xi1": "x", "xi1r": "xr", "xi4": "z"}
    v_bn = budget_model.sink_line(devices, bias, sinks, {"x": 1.0, "xr": 0.5}, s)
    assert v_bn == pytest.approx(s * 2e-13 / (1.01e-3 + s * 8e-13), rel=1e-9)


def test_follower_by_hand():
    top = transistor(gm=1e-3, gmb=1e-4, csg=1e-13, css=2e-13, cds=5e-14)
    sink = transistor(gds=1e-4, cdd=1e-13)
    held = budget_model.follower(top, sink, 0.0)
    assert held.follow == pytest.approx(1 / 1.2)
    assert held.drawn == pytest.approx(1e-4 / 1.2)
    assert held.passed == pytest.approx(1.1 / 1.2)
    s = 2j * np.pi * 1e9
    moving = budget_model.follower(top, sink, s)
    follow = (1e-3 + s * 1e-13) / (1.2e-3 + s * 3e-13)
    assert moving.follow == pytest.approx(follow, rel=1e-9)
    assert moving.drawn == pytest.approx((1e-4 + s * 2.5e-13) * follow - s * 1e-13, rel=1e-9)


# ccii_neg with XI1's drain overlap C = 0.1 pF alone on the sink line
# (G = 1 mS): x carries C, so i2 = G_x + s C and n follows it by 1/1.01, while
# vbn = s C/(G + s C) and XI4 (0.1 mS) draws 0.1 mS vbn straight from z:
#   i_z/i_x = -(1 + s t)/1.01 - 0.1 s t/(1 + s t),  t = C/1 mS
def test_neg_sink_line_reaches_z_by_hand():
    s = 2j * np.pi * np.array([1e6, 1.59e9, 5e9])
    devices = negative(xi1={"cgdol": 1e-13}, xi4={"gm": 1e-4, "gds": 2e-5})
    transfer = budget_model.mirror_transfer_neg(devices, BIAS, NEG_WIRING, LOADS, s)
    tau = s * 1e-10
    assert transfer == pytest.approx(-(1 + tau) / 1.01 - 0.1 * tau / (1 + tau), rel=1e-9)


# The same sink line with each path of the sinks' currents to z: XI1 through
# T2, d4 and T6 (n takes it by 1/1.01), XI1R through T2R, XI3 through T15
# (which passes 1/1.02 of it over XI3's 20 uS), XT21 through T20, T17, gz and
# T18, and XT19 straight from z. The pairs cancel while d4 and gz hold no charge.
@pytest.mark.parametrize(
    "changes, share",
    [
        ({"xi1": {"gm": 1e-4}}, -0.1 / 1.01),
        ({"xi1": {"gm": 1e-4}, "xi1r": {"gm": 1e-4}}, 0.0),
        ({"xi3": {"gm": 1e-4, "gds": 2e-5}, "xt15": {"gm": 1e-3}}, 0.1 / 1.02 / 1.01),
        ({"xt21": {"gm": 1e-4}, "xt17": {"gm": 1e-4}}, 0.1),
        ({"xt21": {"gm": 1e-4}, "xt17": {"gm": 1e-4}, "xt19": {"gm": 1e-4, "gds": 1e-5}}, 0.0),
    ],
)
def test_neg_sink_paths_by_hand(changes, share):
    s = 2j * np.pi * np.array([1e6, 1.59e9, 5e9])
    xi1 = {"cgdol": 1e-13, **changes.pop("xi1", {})}
    devices = negative(xi1=xi1, **changes)
    transfer = budget_model.mirror_transfer_neg(devices, BIAS, NEG_WIRING, LOADS, s)
    tau = s * 1e-10
    assert transfer == pytest.approx(-(1 + tau) / 1.01 + share * tau / (1 + tau), rel=1e-9)


# ccii_neg with T15's gate-drain overlap C = 0.1 pF: gz sits on T18's diode
# (0.1 mS), so it follows n by s C/(0.1 mS + s C), T15's overlap returns that
# share to n, and T18 passes 0.1 mS vgz to z beside T14's -1 mS vn
def test_neg_gz_lift_by_hand():
    s = 2j * np.pi * np.array([1e6, 1.59e8, 1e9])
    devices = negative(xt15={"cgdol": 1e-13})
    transfer = budget_model.mirror_transfer_neg(devices, BIAS, NEG_WIRING, LOADS, s)
    lift = s * 1e-13 / (1e-4 + s * 1e-13)
    v_n = 1e-3 / (1.01e-3 + s * 1e-13 * (1 - lift))
    assert transfer == pytest.approx(v_n * (-1e-3 + 1e-4 * lift) / 1e-3, rel=1e-9)


def test_design_figures_need_every_device():
    def poles(**changes):
        return conveyor(xt2={"gm": 1e-3, "cgg": 1e-12}, xt4={"gm": 1e-3, "cgg": 1e-12}, **changes)

    figures = budget_model.design_figures("pos", poles(), BIAS, WIRING, LOADS, SWEEP)
    assert figures.r_x == pytest.approx(100.0, rel=1e-9)
    devices = poles()
    del devices["xt3"]
    with pytest.raises(BudgetError):
        budget_model.design_figures("pos", devices, BIAS, WIRING, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("pos", poles(), {"xp2": BIAS["xp2"]}, WIRING, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("neg", poles(), BIAS, NEG_WIRING, LOADS, SWEEP)
    with pytest.raises(BudgetError):
        budget_model.design_figures("other", poles(), BIAS, WIRING, LOADS, SWEEP)


# netlist and operating point
def case_devices():
    return {
        "xt1": Transistor("sg13_lv_nmos", ["g", "g", "y", "vss"]),
        "xt4": Transistor("sg13_lv_pmos", ["d4", "d4", "vdd", "vdd"]),
    }


def test_transistors_from_netlist():
    subcircuits = budget_model.read_subcircuits((CASES / "budget_conveyor.spice").read_text())
    devices = budget_model.transistors(subcircuits, "core_cell")
    assert list(devices) == ["xt2", "xt1", "xt4", "xt5", "xt5c", "xi1"]
    assert devices["xt5c"] == Transistor("sg13_lv_pmos", ["d7", "vbpc", "d5", "d5"])
    assert list(budget_model.instances(subcircuits, "core_cell", {"cap_cmim"})) == ["xcc"]
    for cell in ("broken_cell", "passive_cell", "missing_cell"):
        with pytest.raises(BudgetError):
            budget_model.transistors(subcircuits, cell)


def test_wiring_from_netlist():
    subcircuits = budget_model.read_subcircuits((CASES / "budget_conveyor.spice").read_text())
    wiring = budget_model.wiring(budget_model.transistors(subcircuits, "core_cell"))
    assert wiring == Wiring({"xt5c": Cascode("xt5", "d4", "d7")}, {"xi1": "x"})
    for cell in ("orphan_cell", "unsunk_cell"):
        with pytest.raises(BudgetError):
            budget_model.wiring(budget_model.transistors(subcircuits, cell))


def test_operating_point_from_log():
    values = budget_model.parse_reads((CASES / "budget_op.log").read_text())
    op = budget_model.operating_point(values, "xpos_y.xc", case_devices())
    assert op["xt1"]["gm"] == pytest.approx(1e-4)
    assert op["xt1"]["gds"] == pytest.approx(4e-6)
    assert op["xt4"]["cdg"] == pytest.approx(9.3e-14)

    # XT4's bulk is on its source, XT1's is not
    assert op["xt1"]["gmb"] == pytest.approx(1.1e-5)
    assert op["xt4"]["gmb"] == 0.0
    assert op["xt4"]["cjd"] == 0.0
    assert op["xt4"]["cdd"] == pytest.approx(5.4e-14)
    assert budget_model.node_capacitance(op["xt4"], "d") == pytest.approx(5.4e-14)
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


def test_a_repeated_cell_must_be_the_same():
    cell = ".subckt one a b\nr1 a b 1k\n.ends\n"
    assert budget_model.read_subcircuits(cell, cell)["one"].elements == [["r1", "a", "b", "1k"]]
    with pytest.raises(BudgetError):
        budget_model.read_subcircuits(cell, cell.replace("1k", "2k"))
