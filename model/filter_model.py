import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# unknowns: node voltages, then the source current and the three x currents
IN, X1, Z1, X2, Z2, OUT, SOURCE, I_POS, I_NEG, I_BUFFER = range(10)
SIZE = 10

HARMONICS = 5
SAMPLES = 64


class ModelError(measure.MeasurementError):
    pass


class Response(NamedTuple):
    frequency: np.ndarray
    values: np.ndarray

    def at(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ModelError(f"the response covers {low:.4g} Hz to {high:.4g} Hz only")
        axis = np.log10(self.frequency)
        point = np.log10(np.clip(frequency, low, high))
        return np.interp(point, axis, self.values.real) + 1j * np.interp(point, axis, self.values.imag)


def response(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or values.shape != frequency.shape:
        raise ModelError("a response needs two or more points with one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError("a response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("a response's frequency must be positive and rising")
    return Response(frequency, values)


def flat(value, low=1.0, high=1e12):
    return response([low, high], [value, value])


class Conveyor(NamedTuple):
    epsilon: float
    x_pole_hz: float
    r_x: float
    l_x: float
    alpha: float
    mirror_pole_hz: float
    r_y: float
    c_y: float
    y_current: Response
    r_z: float
    c_z: float
    g_z: float


class Passives(NamedTuple):
    r_source: float
    r1: float
    rq: float
    r2: float
    c1: float
    c2: float
    c_load: float
    c_in: float
    c_x1: float
    c_z1: float
    c_x2: float
    c_z2: float


class Filter(NamedTuple):
    passives: Passives
    pos: Conveyor
    neg: Conveyor
    buffer: Conveyor


class ConveyorNoise(NamedTuple):
    x_voltage: np.ndarray
    y_current: np.ndarray
    z_current: np.ndarray


# y, x and z nodes and the x current's row of each conveyor
PINS = {
    "pos": (Z2, X1, Z1, I_POS),
    "neg": (Z1, X2, Z2, I_NEG),
    "buffer": (Z2, OUT, None, I_BUFFER),
}


POLES = ("x_pole_hz", "mirror_pole_hz")
PIN_RESISTANCES = ("r_y", "r_z")


def check(model):
    passives = model.passives._asdict()
    for name, value in passives.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"passive {name} is {value}")
    for name in ("r1", "rq", "r2", "c1", "c2"):
        if passives[name] == 0:
            raise ModelError(f"passive {name} is zero")

    # Poles and the y and z resistances may sit at infinity, the rest must be
    # finite. A feedback conveyor can show a negative y or z resistance.
    for name in PINS:
        for field, value in getattr(model, name)._asdict().items():
            if field == "y_current":
                continue
            if math.isnan(value) or (math.isinf(value) and field not in POLES + PIN_RESISTANCES):
                raise ModelError(f"{name} {field} is {value}")
            if (field in POLES and not value > 0) or (field in PIN_RESISTANCES and value == 0):
                raise ModelError(f"{name} {field} is {value}")


def first_order(s, pole_hz):
    return 1 / (1 + s / (2 * np.pi * pole_hz))


def tracking(conveyor, s):
    return (1 - conveyor.epsilon) * first_order(s, conveyor.x_pole_hz)


def equations(model, frequency):
    check(model)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    matrix = np.zeros((frequency.size, SIZE, SIZE), dtype=complex)
    p = model.passives

    def admittance(a, b, value):
        matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    # source: v_in + r_source i_source = v_source, i_source flows into in
    matrix[:, SOURCE, IN] += 1
    matrix[:, SOURCE, SOURCE] += p.r_source
    matrix[:, IN, SOURCE] -= 1

    # R1, Rq and C1, R2, all returned to in
    admittance(X1, IN, 1 / p.r1)
    admittance(Z1, IN, 1 / p.rq + s * p.c1)
    admittance(X2, IN, 1 / p.r2)

    # C2 and the load to vss
    admittance(Z2, None, s * p.c2)
    admittance(OUT, None, s * p.c_load)

    # wire and parasitic capacitance to vss
    for node, capacitance in ((IN, p.c_in), (X1, p.c_x1), (Z1, p.c_z1), (X2, p.c_x2), (Z2, p.c_z2)):
        admittance(node, None, s * capacitance)

    for name, (y, x, z, row) in PINS.items():
        conveyor = getattr(model, name)

        # v_x = (1 - epsilon) P_x v_y - (r_x + s l_x) i_x, i_x leaving x
        matrix[:, row, x] += 1
        matrix[:, row, y] -= tracking(conveyor, s)
        matrix[:, row, row] += conveyor.r_x + s * conveyor.l_x
        matrix[:, x, row] -= 1

        # y draws v_y / r_y, its capacitance's current and a share of i_x
        matrix[:, y, y] += 1 / conveyor.r_y + s * conveyor.c_y
        matrix[:, y, row] += conveyor.y_current.at(frequency)

        # z gives alpha P_m i_x + g_z v_y less v_z / r_z and its capacitance's current
        if z is not None:
            matrix[:, z, row] -= conveyor.alpha * first_order(s, conveyor.mirror_pole_hz)
            matrix[:, z, y] -= conveyor.g_z
            matrix[:, z, z] += 1 / conveyor.r_z + s * conveyor.c_z
    return matrix


def solve(matrix, excitation):
    try:
        solution = np.linalg.solve(matrix, excitation[..., None])[..., 0]
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the nodal equations are singular: {error}") from error
    if not np.all(np.isfinite(solution)):
        raise ModelError("the nodal solution is not finite")
    return solution


def node_voltages(model, frequency, source=1.0):
    matrix = equations(model, frequency)
    excitation = np.zeros(matrix.shape[:2], dtype=complex)
    excitation[:, SOURCE] = source
    return solve(matrix, excitation)


def transfer(model, frequency):
    return node_voltages(model, frequency)[:, OUT]


def response_figures(model, frequency, at_frequency=1e6):
    return measure.ac_figures(frequency, transfer(model, frequency), at_frequency)


def fit_tracking(v_y, v_x, centre, swing, order=3):
    v_y = np.asarray(v_y, dtype=float)
    v_x = np.asarray(v_x, dtype=float)
    if v_y.ndim != 1 or v_x.shape != v_y.shape:
        raise ModelError("v_y and v_x must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(v_y)) and np.all(np.isfinite(v_x))):
        raise ModelError("the tracking sweep holds a value that is not finite")
    if not swing > 0:
        raise ModelError(f"swing {swing} must be positive")

    # points within the swing
    offset = v_y - centre
    inside = np.abs(offset) <= swing * (1 + 1e-6)
    if v_y.min() > centre - 0.99 * swing or v_y.max() < centre + 0.99 * swing:
        covered = f"{v_y.min():.4g} V to {v_y.max():.4g} V"
        raise ModelError(f"the sweep from {covered} does not cover {centre} +- {swing} V")
    if np.count_nonzero(inside) < order + 3:
        raise ModelError(f"{np.count_nonzero(inside)} points are too few for a fit of order {order}")

    coefficients = np.polynomial.polynomial.polyfit(offset[inside], v_x[inside], order)
    if not coefficients[1] > 0:
        raise ModelError(f"x does not follow y: slope {coefficients[1]:.4g}")
    return coefficients[2:] / coefficients[1]


def distortion(coefficients, phasors, samples=SAMPLES):
    # harmonics of b2 u^2 + b3 u^3 + ... for u of the given harmonics
    phasors = np.asarray(phasors, dtype=complex)
    if 2 * (len(coefficients) + 1) * phasors.size >= samples:
        raise ModelError("too few samples for the harmonics of this polynomial")
    angle = 2 * np.pi * np.arange(samples) / samples
    orders = np.arange(1, phasors.size + 1)
    waveform = np.real(np.exp(1j * np.outer(angle, orders)) @ phasors)
    excess = sum(coefficient * waveform ** (power + 2) for power, coefficient in enumerate(coefficients))
    return 2 * np.fft.rfft(excess)[1 : phasors.size + 1] / samples


def conveyors(names):
    unknown = set(names) - set(PINS)
    if unknown:
        raise ModelError(f"no conveyor named {sorted(unknown)}")
    return names


def harmonics(model, frequency, amplitude, nonlinearity, count=HARMONICS, tolerance=1e-12, iterations=100):
    # Harmonic balance: the tracking polynomial of each conveyor adds a source in
    # its x equation, found again from the y waveforms until nothing changes.
    conveyors(nonlinearity)
    frequencies = frequency * np.arange(1, count + 1)
    matrix = equations(model, frequencies)
    s = 2j * np.pi * frequencies
    gains = {name: tracking(getattr(model, name), s) for name in nonlinearity}
    sources = {name: np.zeros(count, dtype=complex) for name in nonlinearity}

    for _ in range(iterations):
        excitation = np.zeros((count, SIZE), dtype=complex)
        excitation[0, SOURCE] = amplitude
        for name, source in sources.items():
            excitation[:, PINS[name][3]] += gains[name] * source
        solution = solve(matrix, excitation)

        change = 0.0
        for name, coefficients in nonlinearity.items():
            found = distortion(coefficients, solution[:, PINS[name][0]])
            change = max(change, float(np.max(np.abs(found - sources[name]))))
            sources[name] = found
        if change <= tolerance * amplitude:
            return solution
    raise ModelError(f"the harmonic balance did not settle in {iterations} passes")


def thd_db(model, frequency, amplitude, sweeps, centre):
    # each conveyor's polynomial is fitted over the swing that its y sees
    linear = node_voltages(model, [frequency], amplitude)[0]
    nonlinearity = {
        name: fit_tracking(v_y, v_x, centre, abs(linear[PINS[name][0]]))
        for name, (v_y, v_x) in conveyors(sweeps).items()
    }
    out = harmonics(model, frequency, amplitude, nonlinearity)[:, OUT]
    if abs(out[0]) == 0:
        raise ModelError("no fundamental at out")
    return float(20 * np.log10(np.sqrt(np.sum(np.abs(out[1:]) ** 2)) / abs(out[0])))


def output_noise(model, frequency, noise, temperature):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if set(noise) != set(PINS):
        raise ModelError(f"noise must be given for {sorted(PINS)}, got {sorted(noise)}")
    kelvin = temperature + ZERO_CELSIUS
    if not kelvin > 0:
        raise ModelError(f"temperature {temperature} C is below absolute zero")
    thermal = 4 * BOLTZMANN * kelvin

    # transfer from every source to out, by the transposed equations
    matrix = equations(model, frequency)
    selector = np.zeros((frequency.size, SIZE), dtype=complex)
    selector[:, OUT] = 1
    gain = solve(np.swapaxes(matrix, 1, 2), selector)

    # resistors
    p = model.passives
    power = thermal * p.r_source * np.abs(gain[:, SOURCE]) ** 2
    for a, b, resistance in ((X1, IN, p.r1), (Z1, IN, p.rq), (X2, IN, p.r2)):
        power += thermal / resistance * np.abs(gain[:, a] - gain[:, b]) ** 2

    # conveyors: x voltage in series, y and z currents into their nodes
    for name, (y, x, z, row) in PINS.items():
        densities = noise[name]
        for values in densities:
            values = np.asarray(values, dtype=float)
            if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ModelError(f"the noise of {name} does not fit the frequency grid")
        power += (np.abs(gain[:, row]) * densities.x_voltage) ** 2
        power += (np.abs(gain[:, y]) * densities.y_current) ** 2
        if z is not None:
            power += (np.abs(gain[:, z]) * densities.z_current) ** 2
    return np.sqrt(power)
