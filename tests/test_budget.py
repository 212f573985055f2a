import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import budget  # noqa: E402
import budget_model  # noqa: E402
from budget_model import BudgetError, NodalModel  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(5, 10, 201)


def transistor(**values):
    op = dict.fromkeys(budget_model.TRANSISTOR_PARAMETERS, 0.0)
    op.update(values)
    return op


def mirror_devices():
    subcircuits = budget_model.read_subcircuits((CASES / "budget_mirror.sp").read_text())
    return budget_model.flatten(subcircuits, "mirror_bench", "xmirror")


# nodal solver
def test_follower_gain_matches_hand_formula():
    gm, gmb, gds, load = 1e-3, 2e-4, 5e-5, 1e-3
    model = NodalModel()
    model.add_voltage_source("v.gate", "g", "0", 1.0)
    model.add_transistor("0", "g", "s", "0", transistor(gm=gm, gmb=gmb, gds=gds))
    model.add_conductance("s", "0", load)
    solution = model.solve([1e3])
    assert solution.voltages["s"][0] == pytest.approx(gm / (gm + gmb + gds + load), rel=1e-9)


def test_mirror_ratio_and_meter_sign():
    model = NodalModel()
    model.add_current_source("0", "a", 1.0)
    model.add_transistor("a", "a", "0", "0", transistor(gm=1e-4, gds=2e-6))
    model.add_transistor("out", "a", "0", "0", transistor(gm=2e-4, gds=4e-6))
    model.add_voltage_source("v.meter", "out", "0", 0.0)
    current = model.solve([1e3]).currents["v.meter"][0]

    # the mirror sinks its output current, which enters the meter at its minus end
    assert current.real == pytest.approx(-2e-4 / (1e-4 + 2e-6), rel=1e-9)


def test_intrinsic_capacitance_matches_overlap():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    results = []
    for op in (
        transistor(cgg=capacitance, cgs=capacitance, css=capacitance, csg=capacitance),
        transistor(cgsol=capacitance),
    ):
        model = NodalModel()
        model.add_voltage_source("v.gate", "g", "0", 1.0)
        model.add_transistor("0", "g", "s", "0", op)
        model.add_conductance("s", "0", 1 / resistance)
        results.append(model.solve([corner]).voltages["s"][0])
    for value in results:
        assert value == pytest.approx(0.5 + 0.5j, rel=1e-9)


def test_rc_pole():
    model = NodalModel()
    model.add_current_source("0", "n", 1.0)
    model.add_conductance("n", "0", 1e-3)
    model.add_capacitance("n", "0", 1e-12)
    voltage = model.solve(SWEEP).voltages["n"]
    assert budget_model.pole(SWEEP, voltage) == pytest.approx(1 / (2 * math.pi * 1e-9), rel=1e-3)


def test_series_rc_admittance():
    resistance, capacitance, frequency = 50.0, 2e-12, 1e9
    model = NodalModel()
    model.add_voltage_source("v.drive", "a", "0", 1.0)
    model.add_series_rc("a", "0", resistance, capacitance)
    current = model.solve([frequency]).currents["v.drive"][0]
    impedance = resistance + 1 / (2j * math.pi * frequency * capacitance)
    assert -current == pytest.approx(1 / impedance, rel=1e-9)


def test_singular_equations_fail():
    model = NodalModel()
    model.add_current_source("0", "a", 1.0)
    with pytest.raises(BudgetError):
        model.solve([1e3])


# netlist and operating point
def test_flatten_maps_ports_and_names():
    devices = mirror_devices()
    assert [device.path for device in devices] == ["xmirror.iin", "xmirror.xm1", "xmirror.xm2", "xmirror.vm"]
    assert devices[2].nodes == ["xmirror.out", "xmirror.a", "0", "0"]
    assert devices[3].nodes == ["xmirror.out", "0"]
    reads = budget_model.operating_point_reads(devices)
    assert "@n.xmirror.xm2.nsg13_lv_nmos[gm]" in reads
    assert "@v.xmirror.vm[acmag]" in reads


def test_mirror_from_netlist_and_log():
    devices = mirror_devices()
    values = budget_model.parse_reads((CASES / "budget_mirror.log").read_text())
    solution = budget_model.build_model(devices, values).solve([1e5])
    assert -solution.currents["v.xmirror.vm"][0].real == pytest.approx(2e-4 / (1e-4 + 2e-6), rel=1e-9)


@pytest.mark.parametrize("case", ["budget_mirror_garbled.log", "budget_mirror_nan.log", "budget_mirror_missing.log"])
def test_bad_log_fails(case):
    devices = mirror_devices()
    with pytest.raises(BudgetError):
        values = budget_model.parse_reads((CASES / case).read_text())
        budget_model.build_model(devices, values)


def test_unknown_cell_and_open_subcircuit_fail():
    subcircuits = budget_model.read_subcircuits(".subckt top a\nX1 a b missing_cell\n.ends\n")
    with pytest.raises(BudgetError):
        budget_model.flatten(subcircuits, "top", "xtop")
    with pytest.raises(BudgetError):
        budget_model.read_subcircuits(".subckt top a\nR1 a 0 1k\n")
    with pytest.raises(BudgetError):
        budget_model.flatten(subcircuits, "other", "xother")


# readings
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
