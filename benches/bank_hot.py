import math
import re
from pathlib import Path
from typing import NamedTuple

import budget_model
import lowpass
import measure

CODES = 16
BITS = 4
PROBE_HZ = 10e6
LIMIT = 0.01
OPERATING_POINT = ("gds", "gm", "gmb", "cds", "csd")
MOS_KINDS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# bank instance, its common node and its switched node
BANKS = {
    "lossy": ("xdut.xcore.xlossy.xc1", "xdut.xcore.v1", "in"),
    "integrator": ("xdut.xcore.xintegrator.xc2", "0", "xdut.v2"),
}


class Bit(NamedTuple):
    switch: str
    kind: str
    node: str
    capacitor: str


def bank_bits(subcircuits):
    if "trim_bank" not in subcircuits:
        raise lowpass.BenchError("the netlist has no trim_bank")
    cell = subcircuits["trim_bank"]
    common, switched = cell.ports[0], cell.ports[1]

    elements = [(words[0], [word for word in words[1:] if "=" not in word]) for words in cell.elements]
    bits = []
    for bit in range(BITS):
        pin = f"t{bit}"
        switches = [(name, nodes[:-1], nodes[-1]) for name, nodes in elements
                    if nodes[-1] in MOS_KINDS and nodes[1] == pin]
        if len(switches) != 1:
            raise lowpass.BenchError(f"bit {bit} has {len(switches)} switches on {pin}")
        name, (drain, _, source, _), kind = switches[0]
        if switched not in (drain, source):
            raise lowpass.BenchError(f"switch {name} does not meet {switched}")
        node = source if drain == switched else drain
        capacitors = [other for other, nodes in elements if nodes[-1] == "cap_cmim" and node in nodes[:-1]]
        plus = [other for other, nodes in elements if nodes[-1] == "cap_cmim" and nodes[:-1] == [common, node]]
        if len(capacitors) != 1 or plus != capacitors:
            raise lowpass.BenchError(f"bit {bit} needs one cap_cmim from {common} to {node}, not {capacitors}")
        bits.append(Bit(name, kind, node, capacitors[0]))
    return bits


def bit_vectors(bits):
    names = []
    for path, common, switched in BANKS.values():
        for bit in bits:
            names += [f"v({path}.{bit.node})", f"v({path}.{bit.capacitor}.1)"]
        names += [f"v({node})" for node in (common, switched) if node != "0"]
    return list(dict.fromkeys(names))


def fill(text, bits):
    lines = []
    for bank, (path, _, _) in BANKS.items():
        for index, bit in enumerate(bits):
            device = f"@n.{path}.{bit.switch}.n{bit.kind}"
            lines += [f"  let sw_{value} = {device}[{value}]" for value in OPERATING_POINT]
            lines.append(f"  let sw_node = v({path}.{bit.node})")
            lines.append(f"  let sw_cap = @c.{path}.{bit.capacitor}.c1[capacitance]")
            values = " ".join(f"$&sw_{value}" for value in (*OPERATING_POINT, "node", "cap"))
            lines.append(f"  echo switch $k {bank} {index} {values}")
    for marker, replacement in (("  * switches", "\n".join(lines)),
                                ("  * bits", "  wrdata $file " + " ".join(bit_vectors(bits)))):
        if text.count(f"\n{marker}\n") != 1:
            raise lowpass.BenchError(f"the bank deck has no single line {marker.strip()!r}")
        text = text.replace(f"\n{marker}\n", f"\n{replacement}\n")
    return text


def switch_values(log):
    values = {}
    for code, bank, bit, numbers in re.findall(r"^switch (\d+) (\w+) (\d+) (.*)$", log, flags=re.M):
        try:
            numbers = [float(number) for number in numbers.split()]
        except ValueError as error:
            raise lowpass.BenchError(f"switch {bit} of {bank} at code {code}: {error}") from error
        if len(numbers) != len(OPERATING_POINT) + 2 or not all(map(math.isfinite, numbers)):
            raise lowpass.BenchError(f"switch {bit} of {bank} at code {code} printed {numbers}")
        values[int(code), bank, int(bit)] = dict(zip((*OPERATING_POINT, "node", "cap"), numbers))
    expected = {(code, bank, bit) for code in range(CODES) for bank in BANKS for bit in range(BITS)}
    if set(values) != expected:
        raise lowpass.BenchError(f"{len(expected - set(values))} switch readings are missing")
    return values


def currents(bank, bits, values, voltages):
    path, _, switched = BANKS[bank]
    open_currents, capacitor_currents = {}, {}
    for code in range(CODES):
        open_currents[code], capacitor_currents[code] = [], []
        for index, bit in enumerate(bits):
            op = values[code, bank, index]
            node = voltages[code][f"v({path}.{bit.node})"]
            inner = voltages[code][f"v({path}.{bit.capacitor}.1)"]
            capacitor_currents[code].append(2 * math.pi * PROBE_HZ * op["cap"] * abs(inner - node))
            open_currents[code].append(measure.open_switch_current(
                op["gds"], op["gm"], op["gmb"], max(abs(op["cds"]), abs(op["csd"])), PROBE_HZ,
                node, voltages[code][f"v({switched})"] if switched != "0" else 0))
    return open_currents, capacitor_currents


def figures():
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    bits = bank_bits(budget_model.read_subcircuits(netlist))
    log = lowpass.ngspice(fill(lowpass.deck("bank_hot", 0, schematic=True), bits), "bank_hot")
    supplies = sorted(set(re.findall(r"^bank_vdd = (\S+)", log, flags=re.M)))
    print(f"point at {lowpass.analysis_temperatures(log)} C and {supplies} V")

    # fc of every code
    fc = []
    for code in range(CODES):
        sweep = lowpass.record(f"bank_sweep_{code}", ["v(out)"])
        fc.append(measure.ac_figures(sweep.scale, sweep.vectors["v(out)"]).f3db_hz)
        lowpass.report(f"fc_code{code:02d}_mhz", fc[-1] / 1e6)
    trim = measure.trim_figures(fc)
    lowpass.report("trim_span", trim.span)
    lowpass.report("trim_step_pct", trim.step_pct)

    # open bits at 10 MHz
    values = switch_values(log)
    voltages = {}
    for code in range(CODES):
        record = lowpass.record(f"bank_bits_{code}", bit_vectors(bits))
        if record.scale.size != 1 or abs(record.scale[0] / PROBE_HZ - 1) > 1e-9:
            raise lowpass.BenchError(f"bank_bits_{code} is not one point at {PROBE_HZ:.4g} Hz")
        voltages[code] = {name: vector[0] for name, vector in record.vectors.items()}
    worst = (0.0, "")
    for bank in BANKS:
        open_currents, capacitor_currents = currents(bank, bits, values, voltages)
        for bit, (ratio, code) in measure.open_bit_ratios(open_currents, capacitor_currents, BITS).items():
            lowpass.report(f"switch_leak_{bank}_bit{bit}_pct", 100 * ratio)
            worst = max(worst, (ratio, f"bit {bit} of the {bank} bank at code {code}"))
        remaining = measure.open_bit_ratios(capacitor_currents, capacitor_currents, BITS)
        lowpass.report(f"open_bit_current_{bank}_pct", 100 * max(ratio for ratio, _ in remaining.values()))
    lowest = min(entry["node"] for (code, _, bit), entry in values.items() if not code >> bit & 1)
    lowpass.report("open_node_lowest_v", lowest)
    lowpass.report("switch_leak_worst_pct", 100 * worst[0])
    print(f"largest switch current: {worst[1]}")
    if worst[0] >= LIMIT:
        raise lowpass.BenchError(f"an open switch passes {100 * worst[0]:.3g} % of its bit's current, {worst[1]}")


if __name__ == "__main__":
    lowpass.main(figures)
