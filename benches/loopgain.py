import re
from pathlib import Path

import numpy as np

import lowpass
import measure

CONVEYORS = {"pos": "ccii_pos", "neg": "ccii_neg", "buffer": "ccii_buffer"}
INSTANCES = {"pos": "xlossy.xconveyor", "neg": "xintegrator.xconveyor", "buffer": "xbuffer"}
DIODE = "d4"
OUTPUT = "loop_output"
QUIET = {"vdd", "vss", "vbn", "vbp", "vbpc", "vbnc"}
INJECTED = 1.0
TOLERANCE = 1e-6


class ProbeError(lowpass.BenchError):
    pass


def nodes(line):
    # nodes run from the instance name to the model, the last word without "="
    fields = [field for field in line.split("$")[0].split() if "=" not in field]
    return [node.lower() for node in fields[1:-1]], fields[-1].lower()


def device(lines, name, cell):
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ProbeError(f"{cell} holds {len(found)} devices named {name}, not one")
    return found[0]


def check_one_wire(lines, cell):
    # Any device other than T2 that reaches d4 through a drain, source or plate
    # would carry loop current around the probe. Gates, supplies and bias lines
    # carry none.
    for line in lines[1:-1]:
        if not line.strip() or line.lstrip()[0] in "*.":
            continue
        if line.lstrip()[0] == "+":
            raise ProbeError(f"{cell} continues a line, which this check does not read")
        name = line.split()[0]
        terminals, model = nodes(line)
        if name.lower() == "xt2" or DIODE not in terminals:
            continue
        if "mos" in model and len(terminals) == 4:
            terminals = [terminals[0], terminals[2], terminals[3]]
        if DIODE in terminals and not set(terminals) <= QUIET | {DIODE}:
            raise ProbeError(f"{name} of {cell} joins {DIODE} to {', '.join(sorted(set(terminals) - QUIET - {DIODE}))}, "
                             "so part of the loop bypasses the probe")


def probed(netlist, cell, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
    blocks = list(pattern.finditer(netlist))
    if len(blocks) != 1:
        raise ProbeError(f"the netlist holds {len(blocks)} subcircuits {cell}, not one")
    block = blocks[0]
    lines = block.group(0).split("\n")

    # T4 is the mirror diode, T2's drain is on it, and nothing else joins the loop there
    t2 = device(lines, "XT2", cell)
    t4 = device(lines, "XT4", cell)
    if nodes(lines[t4])[0][:2] != [DIODE, DIODE]:
        raise ProbeError(f"T4 of {cell} is not the diode on {DIODE}")
    if nodes(lines[t2])[0][0] != DIODE:
        raise ProbeError(f"T2 of {cell} has its drain on {nodes(lines[t2])[0][0]}, not on the diode {DIODE}")
    if re.search(rf"\b{OUTPUT}\b", block.group(0), re.I):
        raise ProbeError(f"{cell} already holds a node {OUTPUT}")
    check_one_wire(lines, cell)

    # T2's drain moved behind the probe
    fields = lines[t2].split()
    fields[1] = OUTPUT
    lines[t2] = " ".join(fields)
    lines[-1:-1] = [
        f"vloop {OUTPUT} {DIODE} dc 0 ac {{loop_{name}_v}}",
        f"iloop 0 {OUTPUT} dc 0 ac {{loop_{name}_i}}",
    ]
    return netlist[: block.start()] + "\n".join(lines) + netlist[block.end() :]


def probed_netlist(netlist):
    for name, cell in CONVEYORS.items():
        netlist = probed(netlist, cell, name)
    return netlist


def loop_gain(voltage_run, current_run, output, diode, probe):
    # the voltage run must carry the injection across the probe, the current run none
    for record, across in ((voltage_run, INJECTED), (current_run, 0.0)):
        difference = record.vectors[output] - record.vectors[diode]
        if np.max(np.abs(difference - across)) > TOLERANCE:
            raise measure.MeasurementError(f"the probe carries {np.abs(difference).max():.4g} V, not {across:g} V")
    if not np.array_equal(voltage_run.scale, current_run.scale):
        raise measure.MeasurementError("the two runs' frequencies differ")
    return measure.tian_loop_gain(
        voltage_run.vectors[output], voltage_run.vectors[diode], current_run.vectors[probe], INJECTED
    )


def report(name, figures):
    lowpass.report(f"{name}_loop_gain_db", figures.low_frequency_gain_db)
    lowpass.report(f"{name}_loop_phase_deg", figures.low_frequency_phase_deg)
    lowpass.report(f"{name}_peak_loop_gain_db", figures.peak_gain_db)
    lowpass.report(f"{name}_peak_mhz", figures.peak_hz / 1e6)
    lowpass.report(f"{name}_least_return_difference", figures.least_return_difference)
    if figures.crossover_hz is None:
        print(f"{name}: the loop gain stays below 0 dB, so it has no crossover and no phase margin")
        return
    lowpass.report(f"{name}_crossover_mhz", figures.crossover_hz / 1e6)
    lowpass.report(f"{name}_phase_margin_deg", figures.phase_margin_deg)


def figures():
    code, _ = lowpass.search_code()
    lowpass.report("code", code)
    folder = Path(lowpass.environment("SIGNOFF_DIR"))
    netlist = lowpass.environment("SIGNOFF_NETLIST")

    # the deck takes the probed copy in place of the cells
    cells = folder / "loopgain_cells.spice"
    cells.write_text(probed_netlist(Path(netlist).read_text()))
    text = lowpass.deck("loopgain", code, wires=True)
    include = f".include {netlist}\n"
    if text.count(include) != 1:
        raise lowpass.BenchError("the loopgain deck does not include the cells once")
    lowpass.ngspice(text.replace(include, f".include {cells}\n"), "loopgain")

    for name, instance in INSTANCES.items():
        vectors = [f"v({instance}.{OUTPUT})", f"v({instance}.{DIODE})", f"i(v.{instance}.vloop)"]
        voltage_run = lowpass.record(f"loopgain_{name}_voltage.txt", vectors)
        current_run = lowpass.record(f"loopgain_{name}_current.txt", vectors)
        gain = loop_gain(voltage_run, current_run, *vectors)
        report(name, measure.loop_figures(voltage_run.scale, gain))


if __name__ == "__main__":
    lowpass.main(figures)
