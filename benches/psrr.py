import numpy as np

import lowpass
import measure

SPOTS_HZ = {"1khz": 1e3, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}
BAND_HZ = (1e3, 1e8)
TRIM_PINS = ("v(t3)", "v(t2)", "v(t1)", "v(t0)")
COLUMNS = ["v(out)", "v(vdd)", *TRIM_PINS]

# ngspice's decade sweep can stop a rounding short of its last frequency
EDGE = 1e-6


def rejection_db(frequency, out, supply):
    frequency = np.asarray(frequency, dtype=float)
    out = np.asarray(out)
    supply = np.asarray(supply)
    if frequency.ndim != 1 or out.shape != frequency.shape or supply.shape != frequency.shape:
        raise measure.MeasurementError("frequency, out and supply must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise measure.MeasurementError("the sweep holds fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(out)) and np.all(np.isfinite(supply))):
        raise measure.MeasurementError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequency must be positive and rising")
    if np.any(np.abs(supply) == 0):
        raise measure.MeasurementError("the supply carries no ac signal")
    if np.any(np.abs(out) == 0):
        raise measure.MeasurementError("the output carries no ac signal")
    return -20 * np.log10(np.abs(out / supply))


def psrr_figures(frequency, out, supply):
    rejection = rejection_db(frequency, out, supply)
    frequency = np.asarray(frequency, dtype=float)
    low, high = BAND_HZ
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        raise measure.MeasurementError(f"the sweep from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not cover the band")

    # spot values, straight between points in log frequency
    log_frequency = np.log10(frequency)
    figures = {}
    for name, hz in SPOTS_HZ.items():
        spot = np.clip(np.log10(hz), log_frequency[0], log_frequency[-1])
        figures[f"psrr_{name}_db"] = float(np.interp(spot, log_frequency, rejection))

    # worst point of the band
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    worst = measure.worst(rejection[inside], "min")
    figures["psrr_worst_db"] = worst
    figures["psrr_worst_mhz"] = float(frequency[inside][np.argmin(rejection[inside])] / 1e6)
    return figures


def check_trim_pins(record, code):
    # a pin that is high must follow the supply, a low pin must stay quiet
    supply = record.vectors["v(vdd)"]
    for bit, name in zip((3, 2, 1, 0), TRIM_PINS):
        expected = supply if (code >> bit) & 1 else np.zeros_like(supply)
        if not np.allclose(record.vectors[name], expected, rtol=1e-6, atol=1e-9):
            raise lowpass.BenchError(f"trim pin {name} does not carry the ripple of a code {code} pin")


def figures():
    code, log = lowpass.run_with_code("psrr")
    sweep = lowpass.record("psrr.txt", COLUMNS)
    check_trim_pins(sweep, code)
    print(f"point at {lowpass.analysis_temperatures(log)} C, search at {lowpass.SEARCH_TEMP} C and {lowpass.SEARCH_VDD} V")
    for name, value in psrr_figures(sweep.scale, sweep.vectors["v(out)"], sweep.vectors["v(vdd)"]).items():
        lowpass.report(name, value)


if __name__ == "__main__":
    lowpass.main(figures)
