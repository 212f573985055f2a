import os
import re
from pathlib import Path

import budget_model
import lowpass
import measure

WINDOW_S = (3e-6, 4e-6)
RECORD = "offset.txt"
RESIDUAL_V = 0.1e-3

# leaf cell, instance, x node and y node of each conveyor in the filter
CONVEYORS = {
    "pos": ("ccii_pos", "xdut.xcore.xlossy.xconveyor", "xdut.xcore.xlossy.x1", "xdut.v2"),
    "neg": ("ccii_neg", "xdut.xcore.xintegrator.xconveyor", "xdut.xcore.xintegrator.x2", "xdut.xcore.v1"),
    "buffer": ("ccii_buffer", "xdut.xbuffer", "out", "xdut.v2"),
}
PORTS = {"pos": ("y", "x", "z"), "neg": ("y", "x", "z"), "buffer": ("y", "x")}
RESISTORS = {
    "r1": ("xdut.xcore.xlossy.xr1a", "xdut.xcore.xlossy.xr1b", "xdut.xcore.xlossy.xr1c"),
    "r2": ("xdut.xcore.xintegrator.xr2a", "xdut.xcore.xintegrator.xr2b", "xdut.xcore.xintegrator.xr2c"),
    "rq": ("xdut.xcore.xlossy.xrqa", "xdut.xcore.xlossy.xrqb"),
}

# PSP reports a pmos device's terminal currents with the nmos sign
MOS_SIGNS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
DC_FREE = {"cap_cmim", "cparasitic", "c"}


def port_probes(subcircuits, cell, port, path):
    if cell not in subcircuits:
        raise lowpass.BenchError(f"the netlist has no cell {cell}")
    if port not in subcircuits[cell].ports:
        raise lowpass.BenchError(f"{cell} has no port {port}")

    probes = []
    for words in subcircuits[cell].elements:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if name.startswith("x"):
            nodes, kind = positional[:-1], positional[-1]
        else:
            nodes, kind = positional[:2], name[0]
        if port not in nodes or kind in DC_FREE:
            continue
        if kind not in MOS_SIGNS or len(nodes) != 4:
            raise lowpass.BenchError(f"{name} in {cell} meets {port}, and only MOS currents are read")
        device = f"@n.{path}.{name}.n{kind}"
        probes += [(f"{device}[i{terminal}e]", MOS_SIGNS[kind]) for terminal, node in zip("dgsb", nodes) if node == port]
    if not probes:
        raise lowpass.BenchError(f"no device of {cell} meets {port}")
    return probes


def probes(subcircuits):
    currents = {}
    for conveyor, (cell, path, _, _) in CONVEYORS.items():
        for port in PORTS[conveyor]:
            currents[conveyor, port] = port_probes(subcircuits, cell, port, path)
    return currents


def vector_names(currents):
    names = ["v(in)", "v(out)"]
    for _, _, x, y in CONVEYORS.values():
        names += [f"v({x})", f"v({y})"]
    names += [f"@n.{path}.nr1[r_dc]" for units in RESISTORS.values() for path in units]
    names += [vector for pairs in currents.values() for vector, _ in pairs]
    return list(dict.fromkeys(names))


def add_vectors(text, names):
    for pattern in (r"^save .*$", rf"^wrdata {re.escape(RECORD)} .*$"):
        if len(re.findall(pattern, text, flags=re.M)) != 1:
            raise lowpass.BenchError(f"the offset deck has no single line {pattern!r}")
    text = re.sub(r"^save .*$", lambda _: "\n".join(f"save {name}" for name in names), text, flags=re.M)
    return re.sub(rf"^wrdata {re.escape(RECORD)} .*$", lambda _: f"wrdata {RECORD} " + " ".join(names), text,
                  flags=re.M)


def breakdown(record, currents):
    def mean(name):
        if name not in record.vectors:
            raise measure.MeasurementError(f"the record has no {name}")
        return measure.window_mean(record.scale, record.vectors[name], *WINDOW_S)

    def drawn(conveyor, port):
        return sum(sign * mean(vector) for vector, sign in currents[conveyor, port])

    resistance = {key: sum(mean(f"@n.{path}.nr1[r_dc]") for path in units) for key, units in RESISTORS.items()}
    errors = {
        "xy_offset": {conveyor: mean(f"v({x})") - mean(f"v({y})") for conveyor, (_, _, x, y) in CONVEYORS.items()},
        "z_error": {
            "pos": drawn("pos", "x") - drawn("pos", "z"),
            "neg": -drawn("neg", "x") - drawn("neg", "z"),
        },
        "y_current": {conveyor: drawn(conveyor, "y") for conveyor in CONVEYORS},
    }
    offset = mean("v(out)") - mean("v(in)")
    shares = measure.offset_shares(resistance, errors)
    if abs(sum(shares.values()) - offset) > RESIDUAL_V:
        raise measure.MeasurementError(
            f"the shares add up to {sum(shares.values()) * 1e3:.4g} mV against an offset of {offset * 1e3:.4g} mV, "
            "so the breakdown misses a DC path"
        )
    return offset, resistance, errors, shares


def run(code, currents, nominal):
    label = "offset_nominal" if nominal else "offset_schematic"
    text = add_vectors(lowpass.deck("offset", code, nominal=nominal, schematic=True), vector_names(currents))
    lowpass.ngspice(text, label)
    folder = Path(lowpass.environment("SIGNOFF_DIR"))
    os.replace(folder / RECORD, folder / f"{label}.txt")
    return breakdown(measure.read_wrdata(folder / f"{label}.txt", vector_names(currents)), currents)


def report(suffix, offset, resistance, errors, shares):
    lowpass.report(f"offset{suffix}_mv", offset * 1e3)
    for key, value in resistance.items():
        lowpass.report(f"{key}{suffix}_ohm", value)
    for conveyor, value in errors["xy_offset"].items():
        lowpass.report(f"xy_offset_{conveyor}{suffix}_mv", value * 1e3)
    for conveyor, value in errors["z_error"].items():
        lowpass.report(f"z_error_{conveyor}{suffix}_na", value * 1e9)
    for conveyor, value in errors["y_current"].items():
        lowpass.report(f"y_current_{conveyor}{suffix}_na", value * 1e9)
    for conveyor, value in shares.items():
        lowpass.report(f"share_{conveyor}{suffix}_mv", value * 1e3)
    lowpass.report(f"share_sum{suffix}_mv", sum(shares.values()) * 1e3)


def figures():
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    currents = probes(budget_model.read_subcircuits(netlist))
    code, _ = lowpass.search_code()
    lowpass.report("code", code)

    # the offset of the filter as drawn, then its breakdown on the schematic
    text = add_vectors(lowpass.deck("offset", code, guess=True), ["v(in)", "v(out)"])
    lowpass.ngspice(text, "offset")
    record = lowpass.record(RECORD, ["v(in)", "v(out)"])
    offset = measure.window_mean(record.scale, record.vectors["v(out)"] - record.vectors["v(in)"], *WINDOW_S)
    lowpass.report("offset_mv", offset * 1e3)
    report("_schematic", *run(code, currents, nominal=False))
    report("_nominal", *run(code, currents, nominal=True))


if __name__ == "__main__":
    lowpass.main(figures)
