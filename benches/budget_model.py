import math
import re
from typing import NamedTuple

import numpy as np

import lowpass
import measure

# PSP reports its intrinsic charges as a 4 x 4 matrix over d, g, s and b, with
# the overlap and junction parts apart; ngspice's AC solution uses all of them.
TERMINALS = "dgsb"
CONDUCTANCES = ("gm", "gmb", "gds", "gjs", "gjd")
CAPACITANCES = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS) + ("cgsol", "cgdol", "cjs", "cjd")
TRANSISTOR_PARAMETERS = CONDUCTANCES + CAPACITANCES

TRANSISTOR_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_CELLS = TRANSISTOR_CELLS | {"cap_cmim", "rppd", "cparasitic"}


class BudgetError(lowpass.BenchError):
    pass


class Subcircuit(NamedTuple):
    ports: list[str]
    elements: list[list[str]]


class Device(NamedTuple):
    kind: str
    path: str
    nodes: list[str]


class Solution(NamedTuple):
    voltages: dict[str, np.ndarray]
    currents: dict[str, np.ndarray]


class Figures(NamedTuple):
    epsilon: float
    r_x: float
    r_y: float
    r_z: float | None
    x_pole_hz: float
    mirror_pole_hz: float


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(*texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BudgetError(f"subcircuit {current} has no .ends")
                current = words[1]
                if current in subcircuits:
                    raise BudgetError(f"subcircuit {current} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = Subcircuit(ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise BudgetError(".ends outside a subcircuit")
                current = None
            elif current is not None and not words[0].startswith("."):
                subcircuits[current].elements.append(words)
    if current is not None:
        raise BudgetError(f"subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, path):
    if cell not in subcircuits:
        raise BudgetError(f"no subcircuit {cell}")

    # every port of the top cell is AC ground
    ports = {port: "0" for port in subcircuits[cell].ports}
    return list(_expand(subcircuits, cell, path, ports))


def _expand(subcircuits, cell, path, ports):
    def node(name):
        if name == "0":
            return "0"
        return ports.get(name, f"{path}.{name}")

    for words in subcircuits[cell].elements:
        name, letter = words[0], words[0][0]
        if letter == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise BudgetError(f"instance {name} in {cell} has no cell")
            inner, nodes = positional[-1], [node(word) for word in positional[:-1]]
            if inner in KIT_CELLS:
                yield Device(inner, f"{path}.{name}", nodes)
                continue
            if inner not in subcircuits:
                raise BudgetError(f"instance {name} in {cell} uses unknown cell {inner}")
            inner_ports = subcircuits[inner].ports
            if len(inner_ports) != len(nodes):
                raise BudgetError(f"instance {name} in {cell} has {len(nodes)} nodes for {len(inner_ports)} ports")
            yield from _expand(subcircuits, inner, f"{path}.{name}", dict(zip(inner_ports, nodes)))
        elif letter in "rcvi":
            if len(words) < 3:
                raise BudgetError(f"element {name} in {cell} has fewer than two nodes")
            yield Device(letter, f"{path}.{name}", [node(words[1]), node(words[2])])
        else:
            raise BudgetError(f"element {name} in {cell} has no small-signal stamp")


def spice_name(letter, path):
    return f"{letter}.{path}"


def operating_point_reads(devices):
    reads = []
    for device in devices:
        reads += list(_reads(device).values())
    return reads


def _reads(device):
    if device.kind in TRANSISTOR_CELLS:
        name = spice_name("n", f"{device.path}.n{device.kind}")
        return {parameter: f"@{name}[{parameter}]" for parameter in TRANSISTOR_PARAMETERS}
    if device.kind == "cap_cmim":
        return {
            "capacitance": f"@{spice_name('c', device.path + '.c1')}[capacitance]",
            "resistance": f"@{spice_name('r', device.path + '.r1')}[resistance]",
        }
    if device.kind == "rppd":
        return {"resistance": f"@{spice_name('n', device.path + '.nr1')}[r_dc]"}
    if device.kind == "cparasitic":
        return {"capacitance": f"@{spice_name('c', device.path + '.c1')}[capacitance]"}
    if device.kind == "r":
        return {"resistance": f"@{spice_name('r', device.path)}[resistance]"}
    if device.kind == "c":
        return {"capacitance": f"@{spice_name('c', device.path)}[capacitance]"}
    if device.kind in "vi":
        return {"ac": f"@{spice_name(device.kind, device.path)}[acmag]"}
    raise BudgetError(f"no reads for {device.kind} {device.path}")


def parse_reads(log):
    values = {}
    for name, text in re.findall(r"^(@\S+) = (\S+)\s*$", log, flags=re.M):
        try:
            value = float(text)
        except ValueError as error:
            raise BudgetError(f"cannot read {name} = {text!r}") from error
        if not math.isfinite(value):
            raise BudgetError(f"{name} is not finite")
        name = name.lower()
        if values.get(name, value) != value:
            raise BudgetError(f"{name} is printed twice with different values")
        values[name] = value
    return values


def value(values, read):
    if read not in values:
        raise BudgetError(f"ngspice gave no value for {read}")
    return values[read]


def device_values(device, values):
    return {parameter: value(values, read) for parameter, read in _reads(device).items()}


class NodalModel:
    def __init__(self):
        self.nodes = {}
        self.conductance = []
        self.capacitance = []
        self.series = []
        self.sources = []
        self.injections = []

    def node(self, name):
        if name == "0":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def _pair(self, entries, a, b, value):
        a, b = self.node(a), self.node(b)
        entries += [(a, a, value), (b, b, value), (a, b, -value), (b, a, -value)]

    def add_conductance(self, a, b, value):
        self._pair(self.conductance, a, b, value)

    def add_capacitance(self, a, b, value):
        self._pair(self.capacitance, a, b, value)

    def add_series_rc(self, a, b, resistance, capacitance):
        self.series.append((self.node(a), self.node(b), resistance, capacitance))

    def add_transistor(self, d, g, s, b, op):
        terminals = [self.node(name) for name in (d, g, s, b)]
        drain, gate, source, bulk = terminals

        # drain current gm (vg - vs) + gmb (vb - vs) + gds (vd - vs), out of the source
        for column, value in ((gate, op["gm"]), (bulk, op["gmb"]), (drain, op["gds"])):
            self.conductance += [(drain, column, value), (drain, source, -value)]
            self.conductance += [(source, column, -value), (source, source, value)]
        self.add_conductance(s, b, op["gjs"])
        self.add_conductance(d, b, op["gjd"])

        # intrinsic charge matrix: cii = dQi/dVi, cij = -dQi/dVj
        for row, row_node in zip(TERMINALS, terminals):
            for column, column_node in zip(TERMINALS, terminals):
                value = op[f"c{row}{column}"]
                self.capacitance.append((row_node, column_node, value if row == column else -value))
        self.add_capacitance(g, s, op["cgsol"])
        self.add_capacitance(g, d, op["cgdol"])
        self.add_capacitance(s, b, op["cjs"])
        self.add_capacitance(d, b, op["cjd"])

    def add_voltage_source(self, name, p, n, value):
        self.sources.append((name, self.node(p), self.node(n), value))

    def add_current_source(self, p, n, value):
        self.injections += [(self.node(p), -value), (self.node(n), value)]

    def solve(self, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0):
            raise BudgetError("frequencies must be positive")
        count = len(self.nodes)
        size = count + len(self.sources)
        omega = 2 * np.pi * frequencies

        # node equations and source rows
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for entries, matrix in ((self.conductance, conductance), (self.capacitance, capacitance)):
            for row, column, value in entries:
                if row is not None and column is not None:
                    matrix[row, column] += value
        excitation = np.zeros(size, dtype=complex)
        for row, value in self.injections:
            if row is not None:
                excitation[row] += value
        for index, (_, p, n, value) in enumerate(self.sources):
            branch = count + index
            for node, sign in ((p, 1.0), (n, -1.0)):
                if node is not None:
                    conductance[node, branch] += sign
                    conductance[branch, node] += sign
            excitation[branch] = value
        matrix = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]

        # series RC branches, such as a MIM capacitor with its plate resistance
        for a, b, resistance, value in self.series:
            admittance = 1j * omega * value / (1 + 1j * omega * resistance * value)
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if row is not None and column is not None:
                    matrix[:, row, column] += sign * admittance

        try:
            result = np.linalg.solve(matrix, np.broadcast_to(excitation, (frequencies.size, size))[..., None])[..., 0]
        except np.linalg.LinAlgError as error:
            raise BudgetError(f"the nodal equations are singular: {error}") from error
        if not np.all(np.isfinite(result)):
            raise BudgetError("the nodal solution is not finite")
        voltages = {name: result[:, index] for name, index in self.nodes.items()}
        voltages["0"] = np.zeros(frequencies.size, dtype=complex)
        currents = {name: result[:, count + index] for index, (name, *_) in enumerate(self.sources)}
        return Solution(voltages, currents)


def build_model(devices, values):
    model = NodalModel()
    for device in devices:
        found = device_values(device, values)
        if device.kind in TRANSISTOR_CELLS:
            if len(device.nodes) != 4:
                raise BudgetError(f"{device.path} has {len(device.nodes)} terminals")
            model.add_transistor(*device.nodes, found)
        elif device.kind == "cap_cmim":
            model.add_series_rc(*device.nodes[:2], found["resistance"], found["capacitance"])
        elif device.kind in ("rppd", "r"):
            if found["resistance"] <= 0:
                raise BudgetError(f"{device.path} has a resistance of {found['resistance']}")
            model.add_conductance(*device.nodes[:2], 1 / found["resistance"])
        elif device.kind in ("cparasitic", "c"):
            model.add_capacitance(*device.nodes[:2], found["capacitance"])
        elif device.kind == "v":
            model.add_voltage_source(spice_name("v", device.path), *device.nodes, found["ac"])
        elif device.kind == "i":
            model.add_current_source(*device.nodes, found["ac"])
    return model


def at_first(values, name):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BudgetError(f"{name} is empty or not finite")
    return complex(values[0])


def tracking_error(v_x, v_y):
    return 1 - abs(at_first(v_x, "v_x") / at_first(v_y, "v_y"))


def parallel_resistance(voltage, current, name):
    # the real part of the admittance, since at the y and z pins the
    # capacitance is comparable to the conductance at 100 kHz
    conductance = (at_first(current, f"{name} current") / at_first(voltage, f"{name} voltage")).real
    if conductance == 0:
        raise BudgetError(f"{name} has no conductance")
    return 1 / conductance


def pole(frequency, transfer):
    return measure.ac_figures(frequency, transfer, at_frequency=frequency[0]).f3db_hz


def relative_error_pct(model, measured, name):
    model, measured = float(model), float(measured)
    if not (math.isfinite(model) and math.isfinite(measured)):
        raise BudgetError(f"{name} is not finite")
    if measured == 0:
        raise BudgetError(f"{name} is zero in the measurement")
    return 100 * abs(model / measured - 1)


def worst_error(pairs):
    if not pairs:
        raise BudgetError("no quantities to compare")
    errors = {name: relative_error_pct(model, measured, name) for name, (model, measured) in pairs.items()}
    name = max(errors, key=errors.get)
    return name, errors[name]


def gate_source_capacitance(op):
    return op["cgs"] + op["cgsol"]


def chapter_figures(devices, x_conductance):
    # CMOS Current Conveyor, equations 5.2, 5.4, 5.5, 5.7 and 5.9, written with
    # the x load as a conductance so that a load without a resistor reads g_x = 0.
    # The chapter's devices are matched, while here T1, T3 and T5 are an eighth
    # of T2 and T4, so these forms serve only as a cross-check.
    try:
        gm = {index: devices[f"xt{index}"]["gm"] for index in (1, 2, 3, 4, 8)}
        gd = {index: devices[f"xt{index}"]["gds"] for index in (1, 2, 4, 5, 7)}
    except KeyError as error:
        raise BudgetError(f"the conveyor has no device {error}") from error
    mirror = [gate_source_capacitance(devices[name]) for name in ("xt3", "xt4", "xt5", "xt6") if name in devices]
    c1 = gate_source_capacitance(devices["xt1"])
    c3 = sum(mirror)

    epsilon = gm[2] * (gm[4] * gd[1] - gm[3] * gd[4]) / (
        gm[2] * gm[3] * gd[4] + x_conductance * (gm[2] * gd[2] + gm[3] * gd[4])
    )
    r_x = (gm[4] * gd[5] + gm[8] * gd[1]) / (gm[2] * gm[4] * (gm[8] + gd[5]))
    r_y = (1 + gd[1] / gm[3]) / gd[7]
    x_pole = gm[2] * gm[4] / (2 * math.pi * (gm[3] * c1 + x_conductance * c3))
    mirror_pole = gm[3] / (2 * math.pi * c3)
    return Figures(epsilon, r_x, r_y, None, x_pole, mirror_pole)
