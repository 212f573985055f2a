import math
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares

# With these two settings every wrdata file names its vectors, so a bench that
# writes them in another order fails here instead of swapping figures.
PREFERRED_WRDATA_SETTINGS = ("set wr_singlescale", "set wr_vecnames")

# -3 dB means half power: 3.0103 dB, not 3.000 dB, which reads a first-order corner 0.24 % low.
HALF_POWER_DB = 10 * math.log10(2)

TRIM_CODES = 16
POINTS_PER_PERIOD = 64


class MeasurementError(ValueError):
    pass


class Record(NamedTuple):
    scale: np.ndarray
    vectors: dict[str, np.ndarray]


class ToneFit(NamedTuple):
    dc: float
    amplitudes: np.ndarray
    phases: np.ndarray


class AcFigures(NamedTuple):
    dc_gain_db: float
    f3db_hz: float
    gain_at_frequency_db: float
    peaking_db: float


class SecondOrder(NamedTuple):
    f0_hz: float
    q: float
    dc_gain_db: float


class TrimFigures(NamedTuple):
    span: float
    step_pct: float


def read_wrdata(path, columns):
    names = [columns] if isinstance(columns, str) else list(columns)
    if not names:
        raise MeasurementError("no vector names given")
    if len({name.lower() for name in names}) != len(names):
        raise MeasurementError(f"vector names repeat: {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # header line
    header = None
    if not _is_number(lines[0][1][0]):
        header = [token.lower() for token in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path} holds no data rows")

    # data rows
    width = len(lines[0][1])
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns where the first row has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value is not finite: {' '.join(fields)!r}")
        rows.append(row)
    data = np.array(rows)

    # column layout
    shared_scale, parts = _wrdata_layout(path, width, names, header)
    scale = data[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        if shared_scale:
            first = 1 + index * parts
        else:
            first = 1 + index * (1 + parts)
            if not np.array_equal(data[:, first - 1], scale):
                raise MeasurementError(f"{path}: scale column of {name} differs from the first")
        values = data[:, first]
        if parts == 2:
            values = values + 1j * data[:, first + 1]
        vectors[name] = values
    return Record(scale, vectors)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _wrdata_layout(path, width, names, header):
    # Without names a shared scale column cannot be told from x y pairs, so an
    # unnamed file must repeat the scale before each vector.
    shapes = [(False, 1), (False, 2)]
    if header is not None:
        shapes += [(True, 1), (True, 2)]

    for shared_scale, parts in shapes:
        expected = _expected_header(names, shared_scale, parts)
        if len(expected) != width:
            continue
        if header is None:
            return shared_scale, parts
        if len(header) == width and _header_matches(header, expected):
            return shared_scale, parts

    found = f"header {' '.join(header)!r}" if header is not None else f"{width} unnamed columns"
    raise MeasurementError(f"{path}: {found} does not hold vectors {names}")


def _expected_header(names, shared_scale, parts):
    expected = [None] if shared_scale else []
    for name in names:
        if not shared_scale:
            expected.append(None)
        expected += [name.lower()] * parts
    return expected


def _header_matches(header, expected):
    scale_name = header[0]
    return all(token == (scale_name if want is None else want) for token, want in zip(header, expected))


def _waveform(time, values, name="signal"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time and {name} must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError(f"{name} holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if time[-1] <= time[0]:
        raise MeasurementError("time does not advance")
    return time, values


def _sweep(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasurementError(f"frequency and {name} must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise MeasurementError(f"{name} holds fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"frequency or {name} holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return frequency, values


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def _time_mean(time, values):
    if time[-1] == time[0]:
        return float(np.mean(values))
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def _last_periods(time, frequency, periods):
    if periods < 1:
        raise MeasurementError("at least one period is needed")
    length = periods / frequency
    stop = time[-1]
    start = stop - length
    if start < time[0] - 1e-9 * length:
        raise MeasurementError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    return max(start, time[0]), stop


def fit_tones(time, signal, frequencies, start=None, stop=None):
    time, signal = _waveform(time, signal)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError("tone frequencies must be positive")
    start = time[0] if start is None else _finite(start, "start")
    stop = time[-1] if stop is None else _finite(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")

    # samples around the window
    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 2, time.size)
    window_time = time[first:last]
    window_signal = signal[first:last]

    # repeated time points
    keep = np.append(np.diff(window_time) > 0, True)
    window_time = window_time[keep]
    window_signal = window_signal[keep]
    if window_time.size < 2:
        raise MeasurementError("too few samples in the window")

    # uniform grid
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(inside, math.ceil(POINTS_PER_PERIOD * frequencies.max() * (stop - start)))
    grid = start + (stop - start) * np.arange(count) / count
    uniform = CubicSpline(window_time, window_signal)(grid)

    # least squares
    columns = [np.ones(count)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, uniform, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tones cannot be told apart over this window")

    sine = solution[1::2]
    cosine = solution[2::2]
    return ToneFit(float(solution[0]), np.hypot(sine, cosine), np.arctan2(cosine, sine))


def thd_db(time, signal, fundamental, harmonics=(2, 3, 4, 5), periods=4, minimum_amplitude=1e-3):
    time, signal = _waveform(time, signal)
    fundamental = _finite(fundamental, "fundamental")
    minimum_amplitude = _finite(minimum_amplitude, "minimum_amplitude")
    orders = [float(order) for order in harmonics]
    if not orders or any(order < 2 for order in orders):
        raise MeasurementError("harmonic orders must be 2 or more")

    start, stop = _last_periods(time, fundamental, periods)
    fit = fit_tones(time, signal, [fundamental] + [order * fundamental for order in orders], start, stop)

    # A flat output fits a fundamental of roundoff size, and its ratio to the
    # harmonics can read as any THD, so a dead output must not get that far.
    if not fit.amplitudes[0] >= minimum_amplitude:
        raise MeasurementError(f"fundamental of {fit.amplitudes[0]:.3g} V is below {minimum_amplitude:.3g} V")
    return float(20 * np.log10(np.sqrt(np.sum(fit.amplitudes[1:] ** 2)) / fit.amplitudes[0]))


def ac_figures(frequency, complex_gain, at_frequency=1e6):
    frequency, gain = _sweep(frequency, complex_gain, "gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError(f"zero gain at {frequency[np.argmax(magnitude == 0)]:.4g} Hz")
    gain_db = 20 * np.log10(magnitude)
    log_frequency = np.log10(frequency)

    # A straight line between points of a 20-per-decade sweep reads a Butterworth
    # corner 0.3 % low; a cubic spline in log frequency is within 0.01 %.
    curve = CubicSpline(log_frequency, gain_db)

    # -3 dB frequency
    dc_gain_db = float(gain_db[0])
    level = dc_gain_db - HALF_POWER_DB
    below = np.flatnonzero(gain_db < level)
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls 3 dB below {dc_gain_db:.3f} dB up to {frequency[-1]:.4g} Hz"
        )
    index = int(below[0])
    if index == 1:
        raise MeasurementError(
            f"gain falls 3 dB within the first step from {frequency[0]:.4g} Hz: "
            "the sweep starts too close to the corner"
        )
    crossing = brentq(lambda x: curve(x) - level, log_frequency[index - 1], log_frequency[index])

    # gain at the given frequency
    at_frequency = _finite(at_frequency, "at_frequency")
    if not frequency[0] <= at_frequency <= frequency[-1]:
        raise MeasurementError(f"{at_frequency:.4g} Hz lies outside the sweep")
    spot_db = float(curve(math.log10(at_frequency)))

    # peaking, between points too since a coarse sweep can step over the top
    dense = np.linspace(log_frequency[0], log_frequency[-1], 20 * log_frequency.size)
    highest = max(float(gain_db.max()), float(curve(dense).max()))
    peaking_db = max(0.0, highest - dc_gain_db)

    return AcFigures(dc_gain_db, float(10**crossing), spot_db, peaking_db)


# The fit stops at the -3 dB frequency. Above it the conveyors' poles and the
# feedthrough zero near 40 MHz bend the response away from any second order.
FIT_SPAN = 1.0


def second_order_fit(frequency, complex_gain):
    """Natural frequency, Q and DC gain of the second-order lowpass whose magnitude fits the sweep best.

    The fit is a least-squares match in dB of the passband, from the start of
    the sweep to the -3 dB frequency."""
    frequency, gain = _sweep(frequency, complex_gain, "gain")
    corner = ac_figures(frequency, gain).f3db_hz
    used = frequency <= FIT_SPAN * corner
    if np.count_nonzero(used) < 8:
        raise MeasurementError(f"fewer than eight points below {corner:.4g} Hz")
    points = frequency[used]
    measured_db = 20 * np.log10(np.abs(gain[used]))

    def residual(unknowns):
        log_f0, log_q, dc_db = unknowns
        x = points / 10**log_f0
        model_db = dc_db - 10 * np.log10((1 - x**2) ** 2 + (x / 10**log_q) ** 2)
        return model_db - measured_db

    start = (math.log10(corner), math.log10(1 / math.sqrt(2)), float(measured_db[0]))
    fit = least_squares(residual, start, x_scale=(0.1, 0.1, 1.0))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.5:
        raise MeasurementError(f"no second-order lowpass fits the sweep within 0.5 dB (worst {np.max(np.abs(fit.fun)):.3g} dB)")
    log_f0, log_q, dc_db = fit.x
    return SecondOrder(float(10**log_f0), float(10**log_q), float(dc_db))


def _trim_frequencies(fc_by_code):
    if isinstance(fc_by_code, Mapping):
        if set(fc_by_code) != set(range(TRIM_CODES)):
            raise MeasurementError(f"trim codes must be 0 to {TRIM_CODES - 1}, got {sorted(fc_by_code)}")
        fc_by_code = [fc_by_code[code] for code in range(TRIM_CODES)]
    fc = np.asarray(fc_by_code, dtype=float)
    if fc.shape != (TRIM_CODES,):
        raise MeasurementError(f"expected {TRIM_CODES} corner frequencies, got shape {fc.shape}")
    if not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise MeasurementError("corner frequencies must be positive and finite")
    return fc


def trim_figures(fc_by_code):
    fc = _trim_frequencies(fc_by_code)
    ratio = fc[:-1] / fc[1:]

    # a rising step counts by its size too, so a non-monotonic code is not hidden
    step = np.maximum(np.abs(ratio - 1), np.abs(1 / ratio - 1))
    return TrimFigures(float(fc[0] / fc[-1]), float(100 * step.max()))


def nearest_code(fc_by_code, target):
    fc = _trim_frequencies(fc_by_code)
    target = _finite(target, "target")
    return int(np.argmin(np.abs(fc - target)))


def overshoot_pct(time, x, step_time, step):
    time, x = _waveform(time, x, "x")
    step_time = _finite(step_time, "step_time")
    step = _finite(step, "step")
    if step == 0:
        raise MeasurementError("step size is zero")

    # baseline and final
    before = time < step_time
    if not before.any():
        raise MeasurementError("no samples before the step")
    tail_start = time[-1] - 0.1 * (time[-1] - time[0])
    if tail_start <= step_time:
        raise MeasurementError("the last 10 % of the record starts before the step")
    tail = time >= tail_start
    baseline = _time_mean(time[before], x[before])
    final = _time_mean(time[tail], x[tail])

    # dead, railed or runaway node; x follows y with a gain of one at most,
    # so a swing beyond 110 % of the step is a fault, not a good follower
    direction = math.copysign(1.0, step)
    swing = (final - baseline) * direction
    if swing < 0.9 * abs(step) or swing > 1.1 * abs(step):
        return 100.0

    after = time >= step_time
    excursion = float(np.max((x[after] - final) * direction))
    return 100 * max(0.0, excursion) / swing


def settle_time(time, out, reference, start_time, band=1e-3, offset_limit=25e-3):
    time, out = _waveform(time, out, "out")
    _, reference = _waveform(time, reference, "reference")
    start_time = _finite(start_time, "start_time")
    band = _finite(band, "band")
    offset_limit = _finite(offset_limit, "offset_limit")
    if not time[0] <= start_time < time[-1]:
        raise MeasurementError(f"start time {start_time:.4g} s lies outside the record")
    if band <= 0:
        raise MeasurementError("band must be positive")

    # stuck output
    final = out[-1]
    if abs(final - reference[-1]) > offset_limit:
        return float(time[-1] - start_time)

    # last exit from the band
    first = int(np.searchsorted(time, start_time, side="left"))
    deviation = out - final
    outside = np.flatnonzero(np.abs(deviation[first:]) > band)
    if outside.size == 0:
        return 0.0
    i = first + int(outside[-1])
    edge = math.copysign(band, deviation[i])
    fraction = (edge - deviation[i]) / (deviation[i + 1] - deviation[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]) - start_time)


def integrate_noise(frequency, density, low, high):
    frequency, density = _sweep(frequency, density, "density")
    density = density.astype(float)
    low = _finite(low, "low")
    high = _finite(high, "high")
    if not 0 < low < high:
        raise MeasurementError(f"band {low:.4g} Hz to {high:.4g} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasurementError(
            f"sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not cover {low:.4g} Hz to {high:.4g} Hz"
        )

    power = density**2
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    edges = np.interp([low, high], frequency, power)
    band_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sqrt(np.trapezoid(band_power, band_frequency)))


def function_margin_db(
    time,
    out,
    low_tone,
    high_tone,
    input_amplitude,
    periods=2,
    passband_limit_db=0.5,
    rejection_limit_db=26.0,
):
    time, out = _waveform(time, out, "out")
    low_tone = _finite(low_tone, "low_tone")
    high_tone = _finite(high_tone, "high_tone")
    input_amplitude = _finite(input_amplitude, "input_amplitude")
    if input_amplitude <= 0:
        raise MeasurementError("input amplitude must be positive")

    start, stop = _last_periods(time, low_tone, periods)
    low_amplitude, high_amplitude = fit_tones(time, out, [low_tone, high_tone], start, stop).amplitudes
    if low_amplitude == 0:
        raise MeasurementError("no low tone at the output")

    passband_error = abs(20 * math.log10(low_amplitude / input_amplitude))
    rejection = math.inf if high_amplitude == 0 else 20 * math.log10(low_amplitude / high_amplitude)
    return min(passband_limit_db - passband_error, rejection - rejection_limit_db)


def worst(values, kind):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"a value is not finite: {values.tolist()}")
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasurementError(f"kind must be 'max' or 'min', got {kind!r}")


class LoopFigures(NamedTuple):
    low_frequency_gain_db: float
    low_frequency_phase_deg: float
    peak_gain_db: float
    peak_hz: float
    least_return_difference: float
    crossover_hz: float | None
    phase_margin_deg: float | None


def tian_loop_gain(v_output, v_input, i_probe, injected_current=1.0):
    # Voltage run: v_output and v_input on either side of the probe source, the
    # loop's output side first. Current run: i_probe through the probe source
    # toward the loop's input, with injected_current entering the output side.
    v_output = np.asarray(v_output, dtype=complex)
    v_input = np.asarray(v_input, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (v_output.ndim == 1 and v_output.shape == v_input.shape == i_probe.shape):
        raise MeasurementError("probe vectors must be one-dimensional and of equal length")
    if v_output.size == 0:
        raise MeasurementError("probe vectors are empty")
    if not all(np.all(np.isfinite(vector)) for vector in (v_output, v_input, i_probe)):
        raise MeasurementError("a probe vector holds a value that is not finite")
    injected_current = _finite(injected_current, "injected_current")
    if injected_current == 0:
        raise MeasurementError("injected current is zero")
    if np.any(v_input == 0) or np.any(i_probe == 0):
        raise MeasurementError("the loop's input side carries no signal, so the loop is not closed through the probe")

    voltage_ratio = -v_output / v_input
    current_ratio = (injected_current - i_probe) / i_probe
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_figures(frequency, loop_gain):
    frequency, loop_gain = _sweep(frequency, np.asarray(loop_gain, dtype=complex), "loop gain")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError(f"zero loop gain at {frequency[np.argmax(magnitude == 0)]:.4g} Hz")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    peak = int(np.argmax(gain_db))
    least_return_difference = float(np.min(np.abs(1 + loop_gain)))

    # first pass through 0 dB
    crossings = np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:]))
    if crossings.size == 0:
        return LoopFigures(float(gain_db[0]), float(phase[0]), float(gain_db[peak]), float(frequency[peak]),
                           least_return_difference, None, None)
    k = int(crossings[0])
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
    crossover_phase = phase[k] + fraction * (phase[k + 1] - phase[k])

    # A loop that is negative feedback at low frequency keeps its phase history,
    # so a lag past -180 degrees reads as a negative margin. One that starts as
    # positive feedback has no such reference, and its margin is the angle to -1.
    if abs(phase[0]) <= 90:
        margin = 180 - abs(crossover_phase)
    else:
        margin = 180 - abs((crossover_phase + 180) % 360 - 180)
    return LoopFigures(float(gain_db[0]), float(phase[0]), float(gain_db[peak]), float(frequency[peak]),
                       least_return_difference, float(crossover), float(margin))


def held_start(values, level, tolerance=10e-3):
    values = np.asarray(values, dtype=float)
    level = _finite(level, "level")
    tolerance = _finite(tolerance, "tolerance")
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("the held node has no samples")
    if not math.isfinite(values[0]):
        raise MeasurementError("the held node's first sample is not finite")
    if abs(values[0] - level) > tolerance:
        raise MeasurementError(
            f"the held node starts at {values[0]:.4g} V, not within {tolerance * 1e3:.3g} mV of {level:.4g} V, "
            "so the initial condition did not reach it"
        )
    return float(values[0])


def printed_figures(text, names):
    # lines of the form "name = number", as every bench prints them
    found = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name.strip() not in found:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{name.strip()} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{name.strip()} is not finite")
        found[name.strip()].append(number)
    for name, numbers in found.items():
        if len(numbers) != 1:
            raise MeasurementError(f"{name} is printed {len(numbers)} times, not once")
    return {name: numbers[0] for name, numbers in found.items()}


def worst_of_runs(logs, names, runs, limit):
    # the largest of each figure over the runs' logs, and every figure above the limit
    if len(logs) != runs:
        raise MeasurementError(f"{len(logs)} run logs where {runs} runs were made")
    limit = _finite(limit, "limit")
    worst_figures = {}
    missed = []
    for where, text in logs.items():
        for name, value in printed_figures(text, names).items():
            if name not in worst_figures or value > worst_figures[name][0]:
                worst_figures[name] = (value, where)
            if value > limit:
                missed.append((name, value, where))
    return worst_figures, missed


def window_mean(time, values, start, stop):
    time, values = _waveform(time, values)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(window_values, window_time) / (stop - start))


def offset_weights(r1, r2, rq):
    # Volts at out per unit error, from the nodal equations at DC with every
    # node taken against in. Errors are x minus y (V), z current out of z less
    # +i_x for ccii_pos and -i_x for ccii_neg (A), and current drawn out of the
    # node by y (A).
    r1, r2, rq = (_finite(value, name) for value, name in ((r1, "r1"), (r2, "r2"), (rq, "rq")))
    if min(r1, r2, rq) <= 0:
        raise MeasurementError(f"resistances must be positive: r1 {r1:.4g}, r2 {r2:.4g}, rq {rq:.4g}")
    loop = r1 * r2 / rq
    return {
        "xy_offset": {"pos": -1.0, "neg": -r1 / rq, "buffer": 1.0},
        "z_error": {"pos": -r1, "neg": loop},
        "y_current": {"pos": -loop, "neg": r1, "buffer": -loop},
    }


def offset_shares(resistance, errors):
    missing = {"r1", "r2", "rq"} - set(resistance)
    if missing:
        raise MeasurementError(f"no value for {sorted(missing)}")
    weights = offset_weights(resistance["r1"], resistance["r2"], resistance["rq"])
    if set(errors) != set(weights):
        raise MeasurementError(f"errors {sorted(errors)} are not {sorted(weights)}")
    shares = {"pos": 0.0, "neg": 0.0, "buffer": 0.0}
    for kind, by_conveyor in weights.items():
        if set(errors[kind]) != set(by_conveyor):
            raise MeasurementError(f"{kind} is given for {sorted(errors[kind])}, not {sorted(by_conveyor)}")
        for conveyor, weight in by_conveyor.items():
            shares[conveyor] += weight * _finite(errors[kind][conveyor], f"{kind} of {conveyor}")
    return shares


class RawPlot(NamedTuple):
    names: list[str]
    values: np.ndarray


def read_ascii_raw(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasurementError(f"{path} holds no values")

    # header
    fields = {}
    for line in head.partition("\nVariables:\n")[0].splitlines():
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path} is not a real plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} has no variable or point count") from error
    variables = head.partition("\nVariables:\n")[2].splitlines()
    if len(variables) != count or count < 2 or points < 1:
        raise MeasurementError(f"{path} lists {len(variables)} variables where it counts {count}")
    names = []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasurementError(f"{path}: variable line {line!r} is out of order")
        names.append(words[1].lower())

    # values, each point led by its index
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(tokens)} values where {points} points of {count} are counted")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: a value is not a number") from error
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: point indices are out of order or a value is not finite")
    return RawPlot(names, table[:, 1:].T)


def device_noise(plot, low, high):
    # Each device's own total is onoise_<device>; its generators add a suffix
    # to that name, and the kit repeats some generator names.
    if plot.names[0] != "frequency":
        raise MeasurementError(f"the plot's scale is {plot.names[0]}, not frequency")
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names if not any(name.startswith(other + "_") for other in known if other != name)]
    if not devices:
        raise MeasurementError("the plot holds no device noise")
    if len(set(devices)) != len(devices):
        raise MeasurementError("a device's noise is listed twice")
    frequency = plot.values[0]
    return {
        name.removeprefix("onoise_"): integrate_noise(frequency, plot.values[plot.names.index(name)], low, high)
        for name in devices
    }


def spectrum_noise(plot, low, high):
    if plot.names[0] != "frequency" or plot.names.count("onoise_spectrum") != 1:
        raise MeasurementError("the plot holds no single output noise spectrum")
    return integrate_noise(plot.values[0], plot.values[plot.names.index("onoise_spectrum")], low, high)


def noise_groups(contributions, prefixes):
    # each device goes to the group of its longest matching path prefix
    groups = dict.fromkeys(prefixes, 0.0)
    groups["other"] = 0.0
    for device, rms in contributions.items():
        path = device.split(".", 1)[1] if "." in device else device
        matches = [(len(prefix), group) for group, options in prefixes.items() for prefix in options
                   if path == prefix or path.startswith(prefix + ".")]
        groups[max(matches)[1] if matches else "other"] += _finite(rms, device) ** 2
    return {group: math.sqrt(power) for group, power in groups.items()}


def largest(contributions, count):
    if count < 1:
        raise MeasurementError("count must be at least one")
    ranked = sorted(contributions.items(), key=lambda item: (-_finite(item[1], item[0]), item[0]))
    return ranked[:count]


def open_switch_current(gds, gm, gmb, cds, frequency, v_drain, v_source):
    # Bound on the channel current of an open switch with its gate and bulk at
    # AC ground. It holds whichever side the device takes as its source, and
    # leaves out the junctions, whose current returns to vss.
    values = [_finite(value, name) for value, name in ((gds, "gds"), (gm, "gm"), (gmb, "gmb"), (cds, "cds"),
                                                         (frequency, "frequency"))]
    gds, gm, gmb, cds, frequency = values
    v_drain, v_source = complex(v_drain), complex(v_source)
    if not (np.isfinite(v_drain) and np.isfinite(v_source)):
        raise MeasurementError("a switch voltage is not finite")
    through = abs(gds) + 2 * math.pi * frequency * abs(cds)
    return through * abs(v_drain - v_source) + (abs(gm) + abs(gmb)) * max(abs(v_drain), abs(v_source))


def _magnitude(value, name):
    value = complex(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return abs(value)


def open_bit_ratios(open_currents, closed_currents, bits=4):
    # worst ratio of each bit over the codes that leave it open, and that code
    codes = 2**bits
    for name, currents in (("open", open_currents), ("closed", closed_currents)):
        if set(currents) != set(range(codes)):
            raise MeasurementError(f"{name} currents are given for codes {sorted(currents)}, not 0 to {codes - 1}")
    worst = {}
    for bit in range(bits):
        mask = 1 << bit
        for code in range(codes):
            if code & mask:
                continue
            closed = _magnitude(closed_currents[code | mask][bit], f"closed current of bit {bit}")
            if closed == 0:
                raise MeasurementError(f"bit {bit} carries no current when closed at code {code | mask}")
            ratio = _magnitude(open_currents[code][bit], f"open current of bit {bit}") / closed
            if bit not in worst or ratio > worst[bit][0]:
                worst[bit] = (ratio, code)
    return worst
