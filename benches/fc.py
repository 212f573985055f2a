import os
import sys

import lowpass
import measure

DRIVER_OHMS = (45, 55)


def main():
    code, fc = lowpass.search_code()
    trim = measure.trim_figures(fc)

    log = lowpass.ngspice(lowpass.deck("fc", code, guess=True), "fc")
    record = measure.read_wrdata(f"{lowpass.environment('SIGNOFF_DIR')}/fc.txt", ["v(out)"])
    figures = measure.ac_figures(record.scale, record.vectors["v(out)"], at_frequency=1e6)
    shape = measure.second_order_fit(record.scale, record.vectors["v(out)"])
    temperatures = lowpass.analysis_temperatures(log)
    folder = lowpass.environment("SIGNOFF_DIR")
    os.replace(f"{folder}/fc.txt", f"{folder}/fc_50.txt")

    # the same code with the driver at the ends of its tolerance
    drivers = {}
    for ohms in DRIVER_OHMS:
        lowpass.ngspice(lowpass.deck("fc", code, guess=True, rsource=ohms), f"fc_{ohms}")
        os.replace(f"{folder}/fc.txt", f"{folder}/fc_{ohms}.txt")
        sweep = measure.read_wrdata(f"{folder}/fc_{ohms}.txt", ["v(out)"])
        drivers[ohms] = measure.ac_figures(sweep.scale, sweep.vectors["v(out)"]).f3db_hz

    print(f"point at {temperatures} C, search at {lowpass.SEARCH_TEMP} C and {lowpass.SEARCH_VDD} V")
    lowpass.report("code", code)
    for index, value in enumerate(fc):
        lowpass.report(f"fc_code{index:02d}_mhz", value / 1e6)
    lowpass.report("trim_span", trim.span)
    lowpass.report("trim_step_pct", trim.step_pct)
    lowpass.report("f3db_mhz", figures.f3db_hz / 1e6)
    lowpass.report("gain_1mhz_db", figures.gain_at_frequency_db)
    lowpass.report("peaking_db", figures.peaking_db)
    lowpass.report("fitted_q", shape.q)
    lowpass.report("fitted_f0_mhz", shape.f0_hz / 1e6)
    for ohms, value in drivers.items():
        lowpass.report(f"f3db_driver_{ohms}ohm_mhz", value / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (lowpass.BenchError, measure.MeasurementError, OSError) as error:
        print(f"fc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
