import os

import lowpass
import measure

RAMP = 1e-6
LATE_BIAS = 10e-6


def settle(name, start):
    wave = lowpass.record(f"{name}.txt", ["v(out)", "v(in)"])
    return measure.settle_time(wave.scale, wave.vectors["v(out)"], wave.vectors["v(in)"], start)


def figures():
    code, _ = lowpass.search_code()
    lowpass.report("code", code)
    vdd = float(lowpass.environment("SIGNOFF_VDD"))
    times = {}

    # together, then with the bench current late
    for case, delay in (("together", 0), ("late_bias", LATE_BIAS)):
        lowpass.ngspice(lowpass.deck("startup", code, bias_delay=delay), "startup")
        times[case] = settle("startup", delay + RAMP)
        os.replace(f"{lowpass.environment('SIGNOFF_DIR')}/startup.txt", f"{lowpass.environment('SIGNOFF_DIR')}/startup_{case}.txt")

    # z2 released from each rail, timed from release; ngspice drops an .ic on a
    # missing node with no more than a warning, so the first sample must show the rail
    for case, level in (("z2_high", vdd), ("z2_low", 0)):
        lowpass.ngspice(lowpass.deck("startup_held", code, z2_start=level), "startup_held")
        wave = lowpass.record("startup_held.txt", ["v(out)", "v(in)", "v(xdut.v2)"])
        start = measure.held_start(wave.vectors["v(xdut.v2)"], level)
        print(f"start-up {case}: v2 starts at {start:.4f} V")
        times[case] = measure.settle_time(wave.scale, wave.vectors["v(out)"], wave.vectors["v(in)"], 0.0)

    for case, value in times.items():
        print(f"start-up {case}: {value * 1e6:.3f} us")
    lowpass.report("settle_us", 1e6 * measure.worst(list(times.values()), "max"))


lowpass.main(figures)
