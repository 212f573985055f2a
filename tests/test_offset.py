import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget_model  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# R1 = 2 kOhm, R2 = 1 kOhm, Rq = 500 Ohm, so R1/Rq = 4 and R1 R2/Rq = 4 kOhm
RESISTANCE = {"r1": 2000.0, "r2": 1000.0, "rq": 500.0}
ERRORS = {
    "xy_offset": {"pos": 1e-3, "neg": 0.5e-3, "buffer": -2e-3},
    "z_error": {"pos": 100e-9, "neg": 200e-9},
    "y_current": {"pos": 10e-9, "neg": 20e-9, "buffer": 30e-9},
}


def nodal_offset(resistance, errors):
    # v1, v2, x1, x2, out against in, then i_x1 and i_x2
    r1, r2, rq = resistance["r1"], resistance["r2"], resistance["rq"]
    offsets, z_errors, y_currents = errors["xy_offset"], errors["z_error"], errors["y_current"]
    matrix = np.zeros((7, 7))
    rhs = np.zeros(7)
    matrix[0, [2, 1]] = 1, -1
    rhs[0] = offsets["pos"]
    matrix[1, [3, 0]] = 1, -1
    rhs[1] = offsets["neg"]
    matrix[2, [4, 1]] = 1, -1
    rhs[2] = offsets["buffer"]
    matrix[3, [5, 2]] = 1, -1 / r1
    matrix[4, [6, 3]] = 1, -1 / r2
    matrix[5, [5, 0]] = 1, -1 / rq
    rhs[5] = y_currents["neg"] - z_errors["pos"]
    matrix[6, 6] = -1
    rhs[6] = y_currents["pos"] + y_currents["buffer"] - z_errors["neg"]
    return np.linalg.solve(matrix, rhs)[4]


def subcircuits(name="offset_cells.spice"):
    return budget_model.read_subcircuits((CASES / name).read_text())


# weights and shares

def test_weights_of_the_hand_case():
    weights = measure.offset_weights(2000, 1000, 500)
    assert weights["xy_offset"] == {"pos": -1.0, "neg": -4.0, "buffer": 1.0}
    assert weights["z_error"] == {"pos": -2000.0, "neg": 4000.0}
    assert weights["y_current"] == {"pos": -4000.0, "neg": 2000.0, "buffer": -4000.0}


def test_shares_of_the_hand_case():
    shares = measure.offset_shares(RESISTANCE, ERRORS)
    assert shares["pos"] == pytest.approx(-1.24e-3, rel=1e-9)
    assert shares["neg"] == pytest.approx(-1.16e-3, rel=1e-9)
    assert shares["buffer"] == pytest.approx(-2.12e-3, rel=1e-9)


def test_shares_add_up_to_the_nodal_solution():
    rng = np.random.default_rng(3)
    for _ in range(20):
        resistance = dict(zip(("r1", "r2", "rq"), rng.uniform(500, 3000, 3)))
        errors = {kind: {key: rng.normal(0, scale) for key in values}
                  for (kind, values), scale in zip(ERRORS.items(), (5e-3, 5e-6, 5e-7))}
        shares = measure.offset_shares(resistance, errors)
        assert sum(shares.values()) == pytest.approx(nodal_offset(resistance, errors), rel=1e-9, abs=1e-15)


def test_shares_need_every_error():
    errors = {kind: dict(values) for kind, values in ERRORS.items()}
    del errors["z_error"]["neg"]
    with pytest.raises(MeasurementError):
        measure.offset_shares(RESISTANCE, errors)
    with pytest.raises(MeasurementError):
        measure.offset_shares({"r1": 2000.0, "r2": 1000.0}, ERRORS)


def test_shares_refuse_bad_values():
    errors = {kind: dict(values) for kind, values in ERRORS.items()}
    errors["y_current"]["buffer"] = float("nan")
    with pytest.raises(MeasurementError):
        measure.offset_shares(RESISTANCE, errors)
    with pytest.raises(MeasurementError):
        measure.offset_weights(2000, -1000, 500)


# window mean

def test_window_mean_of_a_ramp_on_uneven_steps():
    time = np.sort(np.concatenate(([0.0, 4e-6], np.random.default_rng(2).uniform(0, 4e-6, 300))))
    assert measure.window_mean(time, 2 * time / 1e-6 + 1, 3e-6, 4e-6) == pytest.approx(8.0, rel=1e-9)


def test_window_mean_ignores_what_lies_before_the_window():
    time = np.linspace(0, 4e-6, 401)
    values = np.where(time < 3e-6, 1.0, 0.25)
    assert measure.window_mean(time, values, 3e-6, 4e-6) == pytest.approx(0.25, rel=1e-9)


def test_window_mean_outside_the_record_fails():
    time = np.linspace(0, 2e-6, 21)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 3e-6, 4e-6)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 1e-6, 1e-6)


# probes on the ports

def test_probes_find_each_port_device():
    currents = offset.probes(subcircuits())
    pos_z = dict(currents["pos", "z"])
    assert pos_z == {
        "@n.xdut.xcore.xlossy.xconveyor.xt6c.nsg13_lv_pmos[ide]": -1,
        "@n.xdut.xcore.xlossy.xconveyor.xi2.nsg13_lv_nmos[ide]": 1,
    }
    assert dict(currents["neg", "z"])["@n.xdut.xcore.xintegrator.xconveyor.xt18.nsg13_lv_nmos[ise]"] == 1
    assert len(currents["neg", "z"]) == 3
    assert [vector for vector, _ in currents["buffer", "y"]] == [
        "@n.xdut.xbuffer.xt1.nsg13_lv_nmos[ise]",
        "@n.xdut.xbuffer.xt8.nsg13_lv_nmos[ide]",
    ]
    assert ("buffer", "z") not in currents


def test_probes_refuse_a_resistor_on_a_port():
    cells = subcircuits()
    cells["ccii_pos"].elements.append(["xr9", "z", "vss", "vss", "rppd", "w=1u", "l=1u"])
    with pytest.raises(lowpass.BenchError):
        offset.probes(cells)


def test_probes_need_each_cell_and_port():
    cells = subcircuits()
    del cells["ccii_buffer"]
    with pytest.raises(lowpass.BenchError):
        offset.probes(cells)
    with pytest.raises(lowpass.BenchError):
        offset.port_probes(subcircuits(), "ccii_buffer", "z", "xdut.xbuffer")


def test_vectors_go_into_the_deck():
    deck = "t\n.control\nsave v(in) v(out)\ntran 10n 4u\nwrdata offset.txt v(in) v(out)\n.endc\n"
    text = offset.add_vectors(deck, ["v(in)", "@n.x.nr1[r_dc]"])
    assert "save v(in)\nsave @n.x.nr1[r_dc]\ntran" in text
    assert "wrdata offset.txt v(in) @n.x.nr1[r_dc]\n" in text
    with pytest.raises(lowpass.BenchError):
        offset.add_vectors(deck.replace("wrdata offset.txt", "wrdata other.txt"), ["v(in)"])


# breakdown of a record

def read_record(name):
    currents = offset.probes(subcircuits())
    return measure.read_wrdata(CASES / name, offset.vector_names(currents)), currents


def test_breakdown_of_the_hand_case_record():
    record, currents = read_record("offset_record.txt")
    measured, resistance, errors, shares = offset.breakdown(record, currents)
    assert measured == pytest.approx(-4.52e-3, abs=1e-9)
    assert resistance == pytest.approx(RESISTANCE)
    for kind, values in ERRORS.items():
        assert errors[kind] == pytest.approx(values, rel=1e-6), kind
    assert shares == pytest.approx({"pos": -1.24e-3, "neg": -1.16e-3, "buffer": -2.12e-3}, rel=1e-6)


def test_breakdown_that_does_not_add_up_fails():
    record, currents = read_record("offset_record.txt")
    record.vectors["v(in)"] = record.vectors["v(in)"] + 1e-3
    with pytest.raises(MeasurementError):
        offset.breakdown(record, currents)


def test_breakdown_without_a_vector_fails():
    record, currents = read_record("offset_record.txt")
    del record.vectors["@n.xdut.xcore.xlossy.xrqb.nr1[r_dc]"]
    with pytest.raises(MeasurementError):
        offset.breakdown(record, currents)


def test_garbled_or_missing_record_fails():
    with pytest.raises(MeasurementError):
        read_record("offset_record_garbled.txt")
    with pytest.raises(MeasurementError):
        read_record("offset_record_missing.txt")
