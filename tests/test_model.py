import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget_model  # noqa: E402
import lowpass  # noqa: E402
import filter_model  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from filter_model import Conveyor, Filter, ModelError, Passives  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(5, 9, 161)
R = 1e3
C = 10e-12
BUTTERWORTH_HZ = 1 / (2 * math.pi * R * C)


def ideal(alpha=1.0, **changes):
    conveyor = Conveyor(
        epsilon=0.0,
        x_pole_hz=math.inf,
        r_x=0.0,
        l_x=0.0,
        alpha=alpha,
        mirror_pole_hz=math.inf,
        r_y=math.inf,
        c_y=0.0,
        y_current=filter_model.flat(0.0),
        r_z=math.inf,
        c_z=0.0,
        g_z=0.0,
    )
    return conveyor._replace(**changes)


def butterworth(**changes):
    passives = Passives(
        r_source=0.0,
        r1=R,
        rq=R / math.sqrt(2),
        r2=R,
        c1=C,
        c2=C,
        c_load=2e-12,
        c_in=0.0,
        c_x1=0.0,
        c_z1=0.0,
        c_x2=0.0,
        c_z2=0.0,
    )
    return Filter(passives._replace(**changes), ideal(1.0), ideal(-1.0), ideal(0.0))


def corner(biquad):
    return filter_model.response_figures(biquad, SWEEP).f3db_hz


def with_conveyor(biquad, name, **changes):
    return biquad._replace(**{name: getattr(biquad, name)._replace(**changes)})


def assert_same_response(biquad, equivalent):
    expected = filter_model.transfer(equivalent, SWEEP)
    np.testing.assert_allclose(filter_model.transfer(biquad, SWEEP), expected, rtol=1e-9)


# transfer function
def test_ideal_conveyors_give_the_textbook_butterworth():
    figures = filter_model.response_figures(butterworth(), SWEEP)
    assert figures.f3db_hz == pytest.approx(BUTTERWORTH_HZ, rel=5e-3)
    assert figures.dc_gain_db == pytest.approx(0.0, abs=1e-6)
    assert figures.peaking_db < 1e-3


def test_tracking_errors_follow_the_hand_formula():
    # (v1 - in) Y1 = ((1 - e1) v2 - in) / R1 and s C2 v2 = -((1 - e2) v1 - in) / R2
    first, second = 0.05, 0.03
    biquad = with_conveyor(with_conveyor(butterworth(), "pos", epsilon=first), "neg", epsilon=second)
    s = 2j * np.pi * SWEEP
    admittance = 1 / (R / math.sqrt(2)) + s * C
    a1, a2 = 1 - first, 1 - second
    hand = (a2 + (1 - a2) * R * admittance) / (a1 * a2 + s * C * R * R * admittance)
    np.testing.assert_allclose(filter_model.transfer(biquad, SWEEP), hand, rtol=1e-9)


def test_tracking_error_of_the_lossy_integrator_lowers_fc():
    lowered = corner(with_conveyor(butterworth(), "pos", epsilon=0.05))
    assert lowered < 0.97 * BUTTERWORTH_HZ


def test_source_resistance_follows_the_input_admittance():
    # in sources 2 (in - v2) / R1 through R1 and Rq with C1, and s C2 v2 through R2
    biquad = butterworth(r_source=50.0)
    s = 2j * np.pi * SWEEP
    unloaded = 1 / (1 + s * R * R * C / (R / math.sqrt(2)) + (s * R * C) ** 2)
    admittance = 2 * (1 - unloaded) / R + s * C * unloaded
    expected = unloaded / (1 + 50.0 * admittance)
    np.testing.assert_allclose(filter_model.transfer(biquad, SWEEP), expected, rtol=1e-9)
    assert corner(biquad) < 0.97 * BUTTERWORTH_HZ


def test_current_gain_acts_as_a_larger_capacitor():
    scaled = with_conveyor(butterworth(), "neg", alpha=-0.9)
    equivalent = butterworth(c2=C / 0.9)
    assert_same_response(scaled, equivalent)


def test_x_resistance_adds_to_the_x_resistor():
    biquad = with_conveyor(butterworth(), "pos", r_x=30.0)
    equivalent = butterworth(r1=R + 30.0)
    assert_same_response(biquad, equivalent)


def test_pin_capacitances_land_on_their_nodes():
    biquad = with_conveyor(with_conveyor(butterworth(), "neg", c_z=0.4e-12), "pos", c_y=0.2e-12)
    equivalent = butterworth(c_z2=0.6e-12)
    assert_same_response(biquad, equivalent)


def test_every_conveyor_term_matches_a_reduction_to_two_nodes():
    # with in held and no wire capacitance, z1 and z2 are the only unknowns:
    # each x current is ((1 - e) P_x v_y - in) / (R + Z_x), and out follows v2
    # through the buffer's Z_x into the load
    parts = {
        "pos": dict(epsilon=0.05, x_pole_hz=150e6, r_x=25.0, l_x=0.7e-6, alpha=0.97, mirror_pole_hz=300e6,
                    r_y=60e3, c_y=0.3e-12, y_current=filter_model.flat(0.02 - 0.01j),
                    r_z=10e3, c_z=0.4e-12, g_z=90e-6),
        "neg": dict(epsilon=0.04, x_pole_hz=100e6, r_x=30.0, l_x=0.9e-6, alpha=-0.9, mirror_pole_hz=200e6,
                    r_y=90e3, c_y=0.6e-12, y_current=filter_model.flat(-0.01), r_z=40e3, c_z=0.6e-12, g_z=2e-6),
        "buffer": dict(epsilon=0.05, x_pole_hz=400e6, r_x=45.0, l_x=3e-6, r_y=120e3, c_y=0.25e-12,
                       y_current=filter_model.flat(0.03j)),
    }
    biquad = butterworth()
    for name, changes in parts.items():
        biquad = with_conveyor(biquad, name, **changes)
    pos, neg, buffer = biquad.pos, biquad.neg, biquad.buffer

    s = 2j * np.pi * SWEEP
    lossy = 1 / (R / math.sqrt(2)) + s * C
    load = s * 2e-12

    def tracking(conveyor):
        return (1 - conveyor.epsilon) / (1 + s / (2 * np.pi * conveyor.x_pole_hz))

    def impedance(conveyor):
        return conveyor.r_x + s * conveyor.l_x

    def current_gain(conveyor):
        return conveyor.alpha / (1 + s / (2 * np.pi * conveyor.mirror_pole_hz))

    def pin(conveyor, resistance, capacitance):
        return 1 / getattr(conveyor, resistance) + s * getattr(conveyor, capacitance)

    # x currents as k v_y - m, for in = 1
    k1, m1 = tracking(pos) / (R + impedance(pos)), 1 / (R + impedance(pos))
    k2, m2 = tracking(neg) / (R + impedance(neg)), 1 / (R + impedance(neg))
    out = tracking(buffer) / (1 + impedance(buffer) * load)
    k3 = load * out

    # currents leaving z1 and z2, rows of [v1, v2] and the constant
    beta_pos, beta_neg, beta_buffer = (c.y_current.at(SWEEP) for c in (pos, neg, buffer))
    z1 = [lossy + pin(neg, "r_y", "c_y") + pin(pos, "r_z", "c_z") + beta_neg * k2,
          -current_gain(pos) * k1 - pos.g_z,
          -lossy - beta_neg * m2 + current_gain(pos) * m1]
    z2 = [-current_gain(neg) * k2 - neg.g_z,
          s * C + pin(pos, "r_y", "c_y") + pin(buffer, "r_y", "c_y") + pin(neg, "r_z", "c_z")
          + beta_pos * k1 + beta_buffer * k3,
          -beta_pos * m1 + current_gain(neg) * m2]
    determinant = z1[0] * z2[1] - z1[1] * z2[0]
    v2 = (-z1[0] * z2[2] + z2[0] * z1[2]) / determinant
    np.testing.assert_allclose(filter_model.transfer(biquad, SWEEP), out * v2, rtol=1e-9)


def test_bad_parameters_fail():
    with pytest.raises(ModelError):
        corner(with_conveyor(butterworth(), "pos", epsilon=math.nan))
    with pytest.raises(ModelError):
        corner(with_conveyor(butterworth(), "neg", r_x=math.inf))
    with pytest.raises(ModelError):
        corner(with_conveyor(butterworth(), "pos", x_pole_hz=-1e8))
    with pytest.raises(ModelError):
        corner(with_conveyor(butterworth(), "buffer", r_y=0.0))
    with pytest.raises(ModelError):
        corner(butterworth(r2=0.0))
    with pytest.raises(ModelError):
        corner(butterworth(c_in=-1e-15))


def test_response_interpolates_and_refuses_to_extrapolate():
    measured = filter_model.response([1e5, 1e6, 1e7], [1.0, 2.0 + 1j, 3.0])
    assert measured.at(math.sqrt(1e5 * 1e6))[0] == pytest.approx(1.5 + 0.5j)
    with pytest.raises(ModelError):
        measured.at(2e7)
    with pytest.raises(ModelError):
        filter_model.response([1e5, 1e6], [1.0, math.nan])
    with pytest.raises(ModelError):
        filter_model.response([1e6, 1e5], [1.0, 1.0])


# tracking nonlinearity
def test_square_term_gives_its_second_harmonic():
    amplitude, square = 0.1, 0.01
    harmonics = filter_model.distortion([square, 0.0], [amplitude, 0, 0, 0, 0])
    second_db = 20 * math.log10(abs(harmonics[1]) / amplitude)
    assert second_db == pytest.approx(20 * math.log10(square * amplitude / 2), abs=1e-6)
    assert abs(harmonics[2]) < 1e-15


def test_cube_term_gives_its_third_harmonic():
    amplitude, cube = 0.1, 0.02
    harmonics = filter_model.distortion([0.0, cube], [amplitude, 0, 0, 0, 0])
    assert abs(harmonics[2]) == pytest.approx(cube * amplitude**3 / 4, rel=1e-9)
    assert abs(harmonics[0]) == pytest.approx(3 * cube * amplitude**3 / 4, rel=1e-9)


def sweep(square, cube=0.0, gain=0.95, centre=0.32):
    v_y = np.arange(0.12, 0.5201, 0.002)
    offset = v_y - centre
    return v_y, 0.3 + gain * (offset + square * offset**2 + cube * offset**3)


def test_fit_recovers_the_polynomial():
    v_y, v_x = sweep(0.03, -0.2)
    np.testing.assert_allclose(filter_model.fit_tracking(v_y, v_x, 0.32, 0.1), [0.03, -0.2], rtol=1e-6)


@pytest.mark.parametrize("swing", [0.25, 0.002])
def test_fit_outside_the_sweep_or_on_few_points_fails(swing):
    v_y, v_x = sweep(0.03)
    with pytest.raises(ModelError):
        filter_model.fit_tracking(v_y, v_x, 0.32, swing)


def test_fit_of_bad_data_fails():
    v_y, v_x = sweep(0.03)
    with pytest.raises(ModelError):
        filter_model.fit_tracking(v_y, -v_x, 0.32, 0.1)
    v_x[10] = math.nan
    with pytest.raises(ModelError):
        filter_model.fit_tracking(v_y, v_x, 0.32, 0.1)


def test_buffer_square_term_gives_the_known_thd():
    amplitude, square = 0.1, 0.01
    thd = filter_model.thd_db(butterworth(), 1e5, amplitude, {"buffer": sweep(square)}, 0.32)
    assert thd == pytest.approx(20 * math.log10(square * amplitude / 2), abs=0.01)


def test_lossy_integrator_square_term_reaches_out_inverted():
    # at low frequency the loop holds x1 at in, so out carries the inverse of the lossy conveyor's curve
    amplitude, square = 0.1, 0.01
    alone = filter_model.thd_db(butterworth(), 1e5, amplitude, {"pos": sweep(square)}, 0.32)
    sweeps = {"pos": sweep(square), "buffer": sweep(square)}
    both = filter_model.thd_db(butterworth(), 1e5, amplitude, sweeps, 0.32)
    assert alone == pytest.approx(20 * math.log10(square * amplitude / 2), abs=0.1)
    assert both < alone - 30


def test_unknown_conveyor_fails():
    with pytest.raises(ModelError):
        filter_model.thd_db(butterworth(), 1e5, 0.1, {"opamp": sweep(0.01)}, 0.32)


# noise
def test_resistor_noise_follows_the_hand_formula():
    # at low frequency out carries R1, Rq as R1/Rq and R2 as R1 R2/Rq of their noise voltages
    frequency = np.array([1e3, 2e3])
    silent = filter_model.ConveyorNoise(*(np.zeros(2),) * 3)
    noise = dict.fromkeys(filter_model.PINS, silent)
    density = filter_model.output_noise(butterworth(), frequency, noise, 27.0)
    rq = R / math.sqrt(2)
    thermal = 4 * filter_model.BOLTZMANN * (27.0 + filter_model.ZERO_CELSIUS)
    np.testing.assert_allclose(density, math.sqrt(thermal * (R + R**2 / rq + R**3 / rq**2)), rtol=1e-4)


def test_buffer_voltage_noise_reaches_out():
    frequency = np.array([1e3, 2e3])
    silent = filter_model.ConveyorNoise(*(np.zeros(2),) * 3)
    loud = silent._replace(x_voltage=np.full(2, 1e-6))
    quiet = filter_model.output_noise(butterworth(), frequency, dict.fromkeys(filter_model.PINS, silent), 27.0)
    noise = dict.fromkeys(filter_model.PINS, silent) | {"buffer": loud}
    density = filter_model.output_noise(butterworth(), frequency, noise, 27.0)
    np.testing.assert_allclose(density**2 - quiet**2, 1e-12, rtol=1e-6)


@pytest.mark.parametrize(
    "name, field, gain",
    [
        ("pos", "z_current", R),
        ("pos", "y_current", R * R * math.sqrt(2) / R),
        ("neg", "z_current", R * R * math.sqrt(2) / R),
        ("neg", "y_current", R),
        ("buffer", "y_current", R * R * math.sqrt(2) / R),
    ],
)
def test_conveyor_current_noise_reaches_out_as_by_hand(name, field, gain):
    # at low frequency a current into z1 reaches out times R1, into z2 times R1 R2 / Rq
    frequency = np.array([1e3, 2e3])
    silent = filter_model.ConveyorNoise(*(np.zeros(2),) * 3)
    quiet = filter_model.output_noise(butterworth(), frequency, dict.fromkeys(filter_model.PINS, silent), 27.0)
    noise = dict.fromkeys(filter_model.PINS, silent) | {name: silent._replace(**{field: np.full(2, 1e-9)})}
    density = filter_model.output_noise(butterworth(), frequency, noise, 27.0)
    np.testing.assert_allclose(np.sqrt(density**2 - quiet**2), gain * 1e-9, rtol=1e-4)


def test_noise_of_the_wrong_shape_fails():
    frequency = np.array([1e3, 2e3])
    silent = filter_model.ConveyorNoise(*(np.zeros(2),) * 3)
    with pytest.raises(ModelError):
        filter_model.output_noise(butterworth(), frequency, {"pos": silent, "neg": silent}, 27.0)
    short = silent._replace(y_current=np.zeros(1))
    with pytest.raises(ModelError):
        noise = dict.fromkeys(filter_model.PINS, silent) | {"neg": short}
        filter_model.output_noise(butterworth(), frequency, noise, 27.0)


# netlist and levels
def test_spice_numbers():
    assert model.spice_number("2p") == pytest.approx(2e-12)
    assert model.spice_number("10meg") == pytest.approx(1e7)
    assert model.spice_number("1.5k") == pytest.approx(1.5e3)
    assert model.spice_number("0.32") == pytest.approx(0.32)
    assert model.spice_number("30fF") == pytest.approx(30e-15)
    with pytest.raises(ModelError):
        model.spice_number("abc")


def test_level_parameters():
    values = model.parameters((ROOT / "benches" / "levels.inc").read_text())
    assert model.parameter(values, "rsource") == 50
    assert model.parameter(values, "cload") == pytest.approx(2e-12)
    with pytest.raises(ModelError):
        model.parameter(values, "vout")


def circuit_texts(top=None):
    # the circuits as drawn, or with conveyor_lowpass taken from a case
    paths = sorted((ROOT / "circuits").glob("*.spice"))
    texts = [path.read_text() for path in paths if not (top and path.stem == "conveyor_lowpass")]
    if top:
        texts.append((CASES / top).read_text())
    return budget_model.read_subcircuits(*texts)


def test_filter_circuit_places_every_passive():
    circuit = model.filter_circuit(circuit_texts())
    assert circuit.nodes["x1"] == "xcore.xlossy.x1"
    assert circuit.nodes["z2"] == "v2"
    roles = {network.path: (role, terminals) for network, role, terminals in circuit.passives}
    assert roles["xcore.xlossy.xr1a"] == ("r1", ("x1", "in"))
    assert roles["xcore.xlossy.xrqa"] == ("rq", ("z1", "in"))
    units = {network.path: len(network.elements) for network, _, _ in circuit.passives}
    assert units["xcore.xlossy.xr1a"] == 3 and units["xcore.xlossy.xrqa"] == 2
    assert roles["xcore.xlossy.xc1"] == ("c1", ("z1", "in"))
    assert roles["xcore.xintegrator.xc2"] == ("c2", ("z2",))
    assert roles["xw1"] == (None, ("in",))


@pytest.mark.parametrize("case", ["model_stray_resistor.spice", "model_open_loop.spice", "model_no_buffer.spice"])
def test_netlist_the_model_cannot_hold_fails(case):
    with pytest.raises(ModelError):
        model.filter_circuit(circuit_texts(case))


# passive benches
def passive_record(circuit, codes, values):
    lines, columns = model.passive_benches(circuit, codes)
    omega = 2 * math.pi * model.READ_HZ
    vectors = {}
    for index, (network, role, terminals) in enumerate(circuit.passives):
        for code in codes if model.trimmed(network) else [None]:
            admittance = values[role] if role else 1j * omega * 20e-15
            if callable(admittance):
                admittance = admittance(code)
            ports = model.signal_nets(network)
            for drive in range(len(ports)):
                for row, port in enumerate(ports):
                    if len(ports) == 1:
                        current = admittance
                    else:
                        current = admittance if row == drive else -admittance
                    vectors[f"i(vm{index}_{code}_{drive}_{row})"] = np.array([-current])
    return lines, measure.Record(np.array([model.READ_HZ]), vectors)


def test_passives_come_back_from_their_benches():
    circuit = model.filter_circuit(circuit_texts())
    omega = 2 * math.pi * model.READ_HZ
    values = {
        "r1": 1 / 1000.0,
        "rq": 1 / 680.0,
        "r2": 1 / 1010.0,
        "c1": lambda code: 1j * omega * (10e-12 + code * 0.4e-12),
        "c2": lambda code: 1j * omega * (10.5e-12 + code * 0.4e-12),
    }
    codes = [0, 7]
    lines, record = passive_record(circuit, codes, values)
    assert any(line.startswith("vt3_7 ") and line.endswith("{vdd*0}") for line in lines)
    assert any(line.startswith("vt0_7 ") and line.endswith("{vdd*1}") for line in lines)
    frequency, admittances = model.passive_admittances(circuit, codes, record)
    passives = model.passives_at(circuit, admittances, frequency, 7, 50.0, 2e-12)
    assert passives.r1 == pytest.approx(1000.0)
    assert passives.rq == pytest.approx(680.0)
    assert passives.r2 == pytest.approx(1010.0)
    assert passives.c1 == pytest.approx(12.8e-12)
    assert passives.c2 == pytest.approx(13.3e-12)
    assert passives.c_x1 == 0
    assert passives.c_in == pytest.approx(20e-15)


def test_missing_or_unreciprocal_passive_current_fails():
    circuit = model.filter_circuit(circuit_texts())
    values = {"r1": 1e-3, "rq": 1e-3, "r2": 1e-3, "c1": 1e-4j, "c2": 1e-4j}
    _, record = passive_record(circuit, [0], values)
    record.vectors.pop(next(iter(record.vectors)))
    with pytest.raises(ModelError):
        model.passive_admittances(circuit, [0], record)
    _, record = passive_record(circuit, [0], values)
    record.vectors["i(vm0_None_0_1)"] = record.vectors["i(vm0_None_0_1)"] * 1.01
    with pytest.raises(ModelError):
        model.passive_admittances(circuit, [0], record)


# conveyor benches
FREQUENCY = np.logspace(5, 10, 201)
KNOWN = {
    "epsilon": 0.05,
    "x_pole_hz": 150e6,
    "r_x": 30.0,
    "l_x": 0.7e-6,
    "alpha": -0.9,
    "mirror_pole_hz": 250e6,
    "r_y": 60e3,
    "c_y": 0.3e-12,
    "r_z": 12e3,
    "c_z": 0.5e-12,
    "g_z": 80e-6,
}


def known_admittance(with_z=True):
    # currents into y, x and z for the hybrid conveyor of KNOWN
    s = 2j * np.pi * FREQUENCY
    tracking = (1 - KNOWN["epsilon"]) / (1 + s / (2 * np.pi * KNOWN["x_pole_hz"]))
    x_impedance = KNOWN["r_x"] + s * KNOWN["l_x"]
    alpha = KNOWN["alpha"] / (1 + s / (2 * np.pi * KNOWN["mirror_pole_hz"]))
    share = 0.01 - 1e-9j * FREQUENCY / 1e6
    size = 3 if with_z else 2
    matrix = np.zeros((FREQUENCY.size, size, size), dtype=complex)
    matrix[:, 0, 0] = 1 / KNOWN["r_y"] + s * KNOWN["c_y"] + share * tracking / x_impedance
    matrix[:, 0, 1] = -share / x_impedance
    matrix[:, 1, 0] = -tracking / x_impedance
    matrix[:, 1, 1] = 1 / x_impedance
    if with_z:
        matrix[:, 2, 0] = -alpha * tracking / x_impedance - KNOWN["g_z"]
        matrix[:, 2, 1] = alpha / x_impedance
        matrix[:, 2, 2] = 1 / KNOWN["r_z"] + s * KNOWN["c_z"]
    return matrix, share


def bench_record(conveyor, admittance, injected=1.0):
    # three benches with unequal pin voltages, as the loads of the deck give them
    drives = model.DRIVES[conveyor]
    voltages = np.array([[1.0, 0.9, 0.6], [0.01, 0.4, 0.05], [0.0, 0.03, 1.0]])[: len(drives), : len(drives)]
    vectors = {}
    for bench, drive in enumerate(drives):
        name = f"x{conveyor}_{drive}"
        pins = voltages[:, bench]
        currents = admittance @ pins.astype(complex)
        vectors[f"v({name}.y)"] = np.full(FREQUENCY.size, pins[0], dtype=complex)
        vectors[f"i(v.{name}.vy)"] = -currents[:, 0]
        vectors[f"v({name}.xc)"] = np.full(FREQUENCY.size, pins[1], dtype=complex)
        vectors[f"i(v.{name}.vmx)"] = (injected if drive == "x" else 0) - currents[:, 1]
        if len(drives) == 3:
            vectors[f"v({name}.zc)"] = np.full(FREQUENCY.size, pins[2], dtype=complex)
            vectors[f"i(v.{name}.vmz)"] = -currents[:, 2]
    return measure.Record(FREQUENCY, vectors)


def test_conveyor_parameters_come_back_from_the_benches():
    admittance, share = known_admittance()
    record = bench_record("neg", admittance, injected=0.5)
    found = model.conveyor_parameters(FREQUENCY, model.pin_admittance("neg", record, 0.5))
    for field in ("epsilon", "r_x", "l_x", "alpha", "r_y", "c_y", "r_z", "c_z", "g_z"):
        assert getattr(found, field) == pytest.approx(KNOWN[field], rel=2e-3), field
    assert found.x_pole_hz == pytest.approx(KNOWN["x_pole_hz"], rel=5e-3)
    assert found.mirror_pole_hz == pytest.approx(KNOWN["mirror_pole_hz"], rel=5e-3)
    np.testing.assert_allclose(found.y_current.values, share, rtol=1e-9)


def test_buffer_parameters_have_no_z():
    admittance, _ = known_admittance(with_z=False)
    pins = model.pin_admittance("buffer", bench_record("buffer", admittance), 1.0)
    found = model.conveyor_parameters(FREQUENCY, pins)
    assert found.epsilon == pytest.approx(KNOWN["epsilon"], rel=1e-4)
    assert found.alpha == 0.0 and found.r_z == math.inf


def test_missing_or_dependent_bench_fails():
    admittance, _ = known_admittance()
    record = bench_record("pos", admittance)
    del record.vectors["i(v.xpos_z.vmz)"]
    with pytest.raises(ModelError):
        model.pin_admittance("pos", record, 1.0)
    record = bench_record("pos", admittance)
    for name in ("y", "xc", "zc"):
        record.vectors[f"v(xpos_z.{name})"] = record.vectors[f"v(xpos_y.{name})"]
    with pytest.raises(ModelError):
        model.pin_admittance("pos", record, 1.0)


# passive networks
def unit(path, nets, cell="rppd"):
    return model.Element(cell, path, nets, ["w=4u", "l=4.89u"])


def test_series_units_form_one_network_in_any_order():
    names = {"x1": "x1", "in": "in"}
    chain = [unit("xr1a", ["x1", "a", "vss"]), unit("xr1b", ["a", "b", "vss"]), unit("xr1c", ["b", "in", "vss"])]
    for elements in (chain, chain[::-1], [chain[1], chain[0], chain[2]]):
        networks = model.passive_networks(elements, names)
        assert len(networks) == 1
        assert sorted(model.signal_nets(networks[0])) == ["in", "x1"]
        assert len(networks[0].elements) == 3


def test_open_or_mixed_inner_net_fails():
    names = {"x1": "x1", "in": "in"}
    with pytest.raises(ModelError):
        model.passive_networks([unit("xr1a", ["x1", "a", "vss"]), unit("xr1b", ["b", "in", "vss"])], names)
    with pytest.raises(ModelError):
        model.passive_networks([unit("xr1a", ["x1", "a", "vss"]), unit("xw", ["a", "vss"], "cparasitic")], names)


# wire loads of the extraction
def test_wiring_adds_each_extracted_net_to_its_node():
    passives = butterworth().passives._replace(c_x1=20e-15)
    loads = {"xlossy_x1": 50e-15, "v1": 110e-15, "v2": 170e-15, "xintegrator_x2": 70e-15, "in": 10e-15, "other": 1e-12}
    wired = model.with_wiring(passives, loads)
    assert wired.c_x1 == pytest.approx(70e-15)
    assert wired.c_z1 == pytest.approx(110e-15)
    assert wired.c_z2 == pytest.approx(170e-15)
    assert wired.c_x2 == pytest.approx(70e-15)
    assert wired.c_in == pytest.approx(10e-15)
    assert wired.c1 == passives.c1
    assert model.with_wiring(passives, {}) == passives


def test_block_wiring_loads_every_bench_of_a_conveyor():
    lines = model.block_wiring({"xlossy_xconveyor_d4": 80e-15, "xintegrator_xconveyor_n": 120e-15, "xlossy_x1": 5e-14})
    nodes = sorted(line.split()[1] for line in lines)
    assert nodes == ["xneg_x.xc.n", "xneg_y.xc.n", "xneg_z.xc.n", "xpos_x.xc.d4", "xpos_y.xc.d4", "xpos_z.xc.d4"]


def test_the_model_reads_the_schematic_copy_without_loads(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt filter_core in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss\nX0 vss v2 cap_cmim l=1u w=1u\n"
                       "Cw0 v1 vss 1e-13\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    texts = [(ROOT / "circuits" / f"{cell}.spice").read_text() for cell in ("ccii_pos", "ccii_neg", "ccii_buffer", "trim_bank",
                                                                              "trim_bank_grounded")]
    circuit = model.filter_circuit(budget_model.read_subcircuits(*texts, lowpass.schematic_core(wires=False)), model.SCHEMATIC_CELL)
    assert circuit.nodes["z1"] == "xcore.v1"
    with pytest.raises(ModelError):
        model.filter_circuit(budget_model.read_subcircuits(*texts, lowpass.schematic_core()), model.SCHEMATIC_CELL)
