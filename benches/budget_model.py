import math
import re
from typing import NamedTuple

import numpy as np

import lowpass
import measure

# PSP reports its intrinsic charges as a 4 x 4 matrix over d, g, s and b, with
# the overlap and junction parts apart
TERMINALS = "dgsb"
CONDUCTANCES = ("gm", "gmb", "gds")
CAPACITANCES = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS) + ("cgsol", "cgdol", "cjs", "cjd")
TRANSISTOR_PARAMETERS = CONDUCTANCES + CAPACITANCES
TRANSISTOR_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# the cascode line of the bias tree: XP2 and XP3 stacked as diodes, fed by XM2
LINE_DIODES = ("xp2", "xp3")
LINE_SINK = "xm2"
CASCODE_LINE = "vbpc"

# the sink line: the diode XN0, fed by XP1
SINK_DIODE = "xn0"
SINK_FEED = "xp1"
SINK_LINE = "vbn"
BIAS_DEVICES = LINE_DIODES + (LINE_SINK, SINK_DIODE, SINK_FEED)


class BudgetError(lowpass.BenchError):
    pass


class Subcircuit(NamedTuple):
    ports: list[str]
    elements: list[list[str]]


class Transistor(NamedTuple):
    kind: str
    nodes: list[str]


class Figures(NamedTuple):
    epsilon: float
    r_x: float
    r_y: float
    r_z: float | None
    x_pole_hz: float
    mirror_pole_hz: float


class Loads(NamedTuple):
    g_x: float
    c_x: float
    c_comp: float = 0.0
    r_q: float = 0.0
    c_q: float = 0.0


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
    # the netlist may repeat a cell that another cell pulls in; ngspice keeps the
    # first copy, so a repeat must be the same
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BudgetError(f"subcircuit {current[0]} has no .ends")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], Subcircuit(ports, []))
            elif words[0] == ".ends":
                if current is None:
                    raise BudgetError(".ends outside a subcircuit")
                name, found = current
                if name in subcircuits and subcircuits[name] != found:
                    raise BudgetError(f"subcircuit {name} is defined twice, differently")
                subcircuits.setdefault(name, found)
                current = None
            elif current is not None and not words[0].startswith("."):
                current[1].elements.append(words)
    if current is not None:
        raise BudgetError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def instances(subcircuits, cell, kinds):
    if cell not in subcircuits:
        raise BudgetError(f"no subcircuit {cell}")
    found = {}
    for words in subcircuits[cell].elements:
        positional = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("x") and positional and positional[-1] in kinds:
            found[words[0]] = Transistor(positional[-1], positional[:-1])
    return found


def transistors(subcircuits, cell):
    found = instances(subcircuits, cell, TRANSISTOR_CELLS)
    for name, device in found.items():
        if len(device.nodes) != 4:
            raise BudgetError(f"{name} in {cell} has {len(device.nodes)} terminals")
    if not found:
        raise BudgetError(f"{cell} holds no transistor")
    return found


class Cascode(NamedTuple):
    copy: str
    gate: str
    drain: str


class Wiring(NamedTuple):
    cascodes: dict
    sinks: dict


# each cascode on vbpc over the copy whose drain is its source, and each sink
# on vbn with its drain node
def wiring(devices):
    cascodes, sinks = {}, {}
    for name, top in devices.items():
        drain, gate, source, _ = top.nodes
        if gate == SINK_LINE:
            sinks[name] = drain
        if gate != CASCODE_LINE:
            continue
        copies = [other for other, below in devices.items() if below.nodes[0] == source]
        if len(copies) != 1:
            raise BudgetError(f"{name}'s source {source} has {len(copies)} drains under it")
        cascodes[name] = Cascode(copies[0], devices[copies[0]].nodes[1], drain)
    if not cascodes or not sinks:
        raise BudgetError(f"no cascode on {CASCODE_LINE} or no sink on {SINK_LINE}")
    return Wiring(cascodes, sinks)


def transistor_reads(path, name, kind):
    return {parameter: f"@n.{path}.{name}.n{kind}[{parameter}]" for parameter in TRANSISTOR_PARAMETERS}


def operating_point_reads(path, devices):
    return [read for name, device in devices.items() for read in transistor_reads(path, name, device.kind).values()]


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


def operating_point(values, path, devices):
    found = {}
    for name, device in devices.items():
        op = {parameter: value(values, read) for parameter, read in transistor_reads(path, name, device.kind).items()}
        _, _, source, bulk = device.nodes
        found[name] = bulk_on_source(op) if bulk == source else op
    return found


# A device whose bulk sits on its own source has no body effect, and its drain
# junction lies between drain and source. This holds for the PMOS cascodes in
# wells of their own as much as for every device on a rail, so the bulk's row
# and column of the charge matrix fold into the source's.
def bulk_on_source(op):
    def folded(row, column):
        rows, columns = ("sb" if row == "s" else row), ("sb" if column == "s" else column)
        return sum(op[f"c{r}{c}"] * (1 if r == c else -1) for r in rows for c in columns)

    found = dict(op, gmb=0.0, cjs=0.0, cjd=0.0)
    for row in TERMINALS:
        for column in TERMINALS:
            if "b" in (row, column):
                found[f"c{row}{column}"] = 0.0
            elif row == column:
                found[f"c{row}{column}"] = folded(row, column) + (op["cjd"] if row in "ds" else 0.0)
            else:
                found[f"c{row}{column}"] = -folded(row, column) + (op["cjd"] if {row, column} == {"d", "s"} else 0.0)
    return found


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


# capacitances from the charge matrix
def node_capacitance(op, terminals):
    # the terminals tied to the node move together, every other one is held
    inner = sum(op[f"c{row}{column}"] * (1 if row == column else -1) for row in terminals for column in terminals)
    overlap = sum(op[f"cg{side}ol"] for side in "sd" if ("g" in terminals) != (side in terminals))
    junction = sum(op[f"cj{side}"] for side in "sd" if side in terminals)
    return inner + overlap + junction


def coupling(op, terminals, other):
    # acts as a capacitor from terminal `other` into the node. PSP gives the
    # drain about 40 % of the channel charge, so these differ from Cgs and Cgd.
    inner = sum(op[f"c{row}{other}"] for row in terminals)
    if other == "g":
        return inner + sum(op[f"cg{side}ol"] for side in terminals if side in "sd")
    return inner + (op[f"cg{other}ol"] if "g" in terminals else 0.0)


def cascode_output(low, high):
    return low["gds"] * high["gds"] / (high["gm"] + high["gmb"] + high["gds"] + low["gds"])


def cascode_gain(low, high):
    through = high["gm"] + high["gmb"] + high["gds"]
    return through / (through + low["gds"])


def device(devices, name):
    if name not in devices:
        raise BudgetError(f"the conveyor has no device {name}")
    return devices[name]


# design equations
#
# T1 is a diode from g to y, T2 follows from g to x, and T4 mirrors T2's drain
# current i2 back into g through T3 (through T3P in ccii_neg). With
#   G4 = gm4 + gds4 + gds_S1      conductance of the diode node d4
#   k = a3 gm3/G4                 mirror gain into g, a3 the cascode's current gain
#   g1 = gm1 + gds1 + g3          conductance at g, g3 that of T3's output
#   a1 = gm1 + gmb1 + gds1        T1's drive from y
#   b2 = gm2 + gmb2 + gds2        T2's source conductance
#   e = 1 + gds2/G4               T2's own drain conductance against the diode
# the nodes g and x give, with G_x the conductance on x,
#   g1 vg = a1 vy + k i2,   e i2 = gm2 vg - b2 vx,   i2 = G_x vx
#   vx/vy = (gm2 a1/g1)/(b2 + G_x D),   D = e - gm2 k/g1
# D is one less the loop gain of T2, the mirror and T1, about 0.1 here. To
# first order epsilon = gds2/gm2 + g3/gm1 + G_x r_x, the body terms of T1 and
# T2 cancelling, and r_x = D/b2 because the loop holds g against a current
# into x.
class Core(NamedTuple):
    g4: float
    k: float
    g1: float
    g3: float
    a1: float
    b2: float
    e: float
    d: float


def core(devices):
    t1, t2, t3, t4 = (device(devices, name) for name in ("xt1", "xt2", "xt3", "xt4"))
    feed = devices.get("xt3p")
    g4 = t4["gm"] + t4["gds"] + device(devices, "xs1")["gds"]
    if feed:
        k = cascode_gain(t3, feed) * t3["gm"] / g4
        g3 = cascode_output(t3, feed)
    else:
        k = t3["gm"] / g4
        g3 = t3["gds"]
    g1 = t1["gm"] + t1["gds"] + g3
    e = 1 + t2["gds"] / g4
    return Core(
        g4=g4,
        k=k,
        g1=g1,
        g3=g3,
        a1=t1["gm"] + t1["gmb"] + t1["gds"],
        b2=t2["gm"] + t2["gmb"] + t2["gds"],
        e=e,
        d=e - t2["gm"] * k / g1,
    )


def x_gain(devices, g_x):
    loop = core(devices)
    return device(devices, "xt2")["gm"] * loop.a1 / loop.g1 / (loop.b2 + g_x * loop.d)


def tracking(devices, loads):
    return 1 - x_gain(devices, loads.g_x + device(devices, "xi1")["gds"])


def x_resistance(devices):
    loop = core(devices)
    return 1 / (device(devices, "xi1")["gds"] + loop.b2 / loop.d)


# T1 puts its current into y and T8 takes T5's copy of it out, so only the
# mismatch of the two copies, g3 and T8's drain conductance load y:
#   i_y = (m8 a5 gm5 - a3 gm3) i2/G4 + g3 vg + gds8 vy
# with m8 = gm8/(gm7 + gds7 + g5), a5 and g5 the current gain and output
# conductance of the T5C cascode, and vg, i2 from the node equations above.
def y_resistance(devices, loads):
    loop = core(devices)
    t5, t5c, t7, t8 = (device(devices, name) for name in ("xt5", "xt5c", "xt7", "xt8"))
    g_x = loads.g_x + device(devices, "xi1")["gds"]
    i2 = g_x * x_gain(devices, g_x)
    v_g = (loop.a1 + loop.k * i2) / loop.g1
    mirror8 = t8["gm"] / (t7["gm"] + t7["gds"] + cascode_output(t5, t5c))
    copies = mirror8 * cascode_gain(t5, t5c) * t5["gm"] / loop.g4 - loop.k
    return 1 / (copies * i2 + loop.g3 * v_g + t8["gds"])


def z_resistance_pos(devices):
    return 1 / (device(devices, "xi2")["gds"] + cascode_output(device(devices, "xt6"), device(devices, "xt6c")))


# ccii_neg's z carries XI4, XT19 and XT14C's output, and XT18 lifts gz with
# z: vgz = l vz, l = (gm18 + gmb18 + gds18)/(gm18 + gds18 + gds17), so T17
# takes gds17 l vz. T15 follows gz into XI3, whose current
#   i15 = gds_I3 (gm15 l vz + gds15 vn)/s15,  s15 = gm15 + gmb15 + gds15 + gds_I3
# enters the diode T13 (conductance Gn with gds6 and the replica T2R over XI1R),
# and T14 copies it back to z against XI4:
#   vn = -gds_I3 gm15 l vz / (s15 Gn + gds_I3 gds15)
def z_resistance_neg(devices):
    names = ("xt6", "xt13", "xt14", "xt14c", "xt15", "xt17", "xt18", "xt19", "xi3", "xi4", "xt2r", "xi1r")
    t6, t13, t14, t14c, t15, t17, t18, t19, i3, i4, replica, replica_sink = (device(devices, name) for name in names)
    lift = (t18["gm"] + t18["gmb"] + t18["gds"]) / (t18["gm"] + t18["gds"] + t17["gds"])
    s15 = t15["gm"] + t15["gmb"] + t15["gds"] + i3["gds"]
    g_n = t13["gm"] + t13["gds"] + t6["gds"] + cascode_output(replica_sink, replica)
    v_n = -i3["gds"] * t15["gm"] * lift / (s15 * g_n + i3["gds"] * t15["gds"])
    copy = cascode_gain(t14, t14c) * t14["gm"] * v_n
    return 1 / (i4["gds"] + t19["gds"] + cascode_output(t14, t14c) + t17["gds"] * lift + copy)


# The x pole keeps the node equations above with their capacitances and the
# mirror inside the loop, k(s) = (a3 gm3 - s Cfb)/Y4, with Y4 the admittance of
# the diode node d4 given further below:
#   g:  (g1 + s Cg) vg = (a1 + s Cgy) vy + s Cgx vx + k(s) i_d
#   x:  gm2 vg/e + s Cxg vg = (G_x + b2/e + s Cx) vx
#   d4: i_d = (Pg vg - Px vx)/e,  Pg = gm2 - s Cdg,  Px = b2 + s cds2
# which leaves a ratio of polynomials in s:
#   vx/vy = (a1 + s Cgy) M / ((g1 + s Cg - k Pg/e) N + (k Px/e - s Cgx) M)
#   M = gm2/e + s Cxg,  N = G_x + b2/e + s Cx
# Cfb and Cdg carry g into d4 and back through the gate-drain charges of T2 and
# T3. In ccii_neg g also carries the replica T2R, whose source follows g, and
# the node d3 under T3P as far as T3P's output conductance passes g's swing
# down to it (all of it at the slow corner, where T3P leaves saturation).
def mirror_capacitance(devices):
    copies = [device(devices, name) for name in ("xt3", "xt5", "xt6") if name in devices]
    return (
        node_capacitance(device(devices, "xt4"), "gd")
        + sum(node_capacitance(copy, "g") for copy in copies)
        + node_capacitance(device(devices, "xt2"), "d")
        + node_capacitance(device(devices, "xs1"), "d")
    )


def gate_capacitance(devices, loads):
    t1, t2, t3 = (device(devices, name) for name in ("xt1", "xt2", "xt3"))
    feed = devices.get("xt3p")
    total = node_capacitance(t1, "gd") + node_capacitance(t2, "g") + node_capacitance(feed or t3, "d") + loads.c_comp
    if feed:
        reach = feed["gds"] / (feed["gm"] + feed["gmb"] + feed["gds"] + t3["gds"])
        total += reach * (node_capacitance(t3, "d") + node_capacitance(feed, "s"))
    if "xt2r" in devices:
        replica, sink = devices["xt2r"], device(devices, "xi1r")
        follow = replica["gm"] / (replica["gm"] + replica["gmb"] + replica["gds"] + sink["gds"])
        total += node_capacitance(replica, "g") - follow * coupling(replica, "g", "s")
    return total


def loop_gain(devices, mirror, s):
    loop = core(devices)
    t2, t3 = device(devices, "xt2"), device(devices, "xt3")
    feedback = coupling(t2, "g", "d") + (0.0 if "xt3p" in devices else coupling(t3, "d", "g"))
    return (loop.k * loop.g4 - s * feedback) / mirror


def drain_drive(devices, s):
    t2, t3 = device(devices, "xt2"), device(devices, "xt3")
    into_d4 = coupling(t2, "d", "g") + (0.0 if "xt3p" in devices else coupling(t3, "g", "d"))
    return t2["gm"] - s * into_d4, core(devices).b2 + s * t2["cds"]


def x_response(devices, bias, cascodes, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = core(devices)
    t1, t2, i1 = (device(devices, name) for name in ("xt1", "xt2", "xi1"))
    k = loop_gain(devices, mirror_admittance(devices, bias, cascodes, s), s)
    drive_g, drive_x = drain_drive(devices, s)
    c_gy = coupling(t1, "gd", "s") + loads.c_comp
    c_gx = coupling(t2, "g", "s")
    m = t2["gm"] / loop.e + s * coupling(t2, "s", "g")
    c_x = node_capacitance(t2, "s") + node_capacitance(i1, "d") + loads.c_x
    n = loads.g_x + i1["gds"] + loop.b2 / loop.e + s * c_x
    g = loop.g1 + s * gate_capacitance(devices, loads) - k * drive_g / loop.e
    return (loop.a1 + s * c_gy) * m / (g * n + (k * drive_x / loop.e - s * c_gx) * m)


# the cascode line
#
# Every cascode k on vbpc stands on a copy whose drain is k's source. With
# the line held, the source node has the admittance
#   Y_k = gm_k + gmb_k + gds_k + gds_copy + s(Cd_copy + Cs_k)
# and the copy pushes i_k = -(gm_copy - s Cdg_copy) v into it for a swing v on
# its gate. Where k's drain moves, (gds_k + s Csd_k) v_drain adds to i_k, which
# matters for T3P under g, since it carries g's swing wholly to d3 where it
# leaves saturation. The line itself is the diode stack XP2, XP3 on XM2 (G, about
# 7 kOhm at 10 uA) with every gate on it (C). Each source pulls the line
# through Cgs_k, and the line pulls each source back through gm_k + s Csg_k,
# so substituting every source into the line's node equation gives
#   v_line = (sum s Cgs_k i_k/Y_k + sum s Cgd_k v_drain) /
#            (G + s C - sum s Cgs_k (gm_k + s Csg_k)/Y_k)
#   v_k = (i_k + (gm_k + s Csg_k) v_line)/Y_k
# The line follows the sources from some 40 MHz up, about 0.7 of their swing
# beyond 200 MHz, and a cascode then passes only gm_k (1 - v_line/v_k). Cgs_k
# and Csg_k differ, because PSP gives the source its own share of the channel
# charge.
def line_admittance(devices, bias, cascodes):
    upper, lower = (device(bias, name) for name in LINE_DIODES)
    upper = upper["gm"] + upper["gds"]
    lower = lower["gm"] + lower["gmb"] + lower["gds"]
    sink = device(bias, LINE_SINK)
    conductance = upper * lower / (upper + lower) + sink["gds"]
    capacitance = node_capacitance(device(bias, LINE_DIODES[1]), "gd") + node_capacitance(sink, "d")
    capacitance += sum(node_capacitance(device(devices, name), "g") for name in cascodes)
    return conductance, capacitance


def line_response(devices, bias, cascodes, nodes, s):
    conductance, capacitance = line_admittance(devices, bias, cascodes)
    pushed, load, sources = 0.0, conductance + s * capacitance, {}
    for name, cascode in cascodes.items():
        top, copy = device(devices, name), device(devices, cascode.copy)
        admittance = top["gm"] + top["gmb"] + top["gds"] + copy["gds"]
        admittance = admittance + s * (node_capacitance(copy, "d") + node_capacitance(top, "s"))
        current = -(copy["gm"] - s * coupling(copy, "d", "g")) * nodes.get(cascode.gate, 0.0)
        current = current + (top["gds"] + s * coupling(top, "s", "d")) * nodes.get(cascode.drain, 0.0)
        pull = top["gm"] + s * coupling(top, "s", "g")
        pushed = pushed + s * coupling(top, "g", "s") * current / admittance
        pushed = pushed + s * coupling(top, "g", "d") * nodes.get(cascode.drain, 0.0)
        load = load - s * coupling(top, "g", "s") * pull / admittance
        sources[name] = (current, pull, admittance)
    line = pushed / load
    return line, {name: (current + pull * line) / admittance for name, (current, pull, admittance) in sources.items()}


# what a cascode passes into its drain, the drain held
def cascode_current(top, source, line, s):
    through = top["gm"] + top["gmb"] + top["gds"]
    return through * source - top["gm"] * line + s * (coupling(top, "d", "s") * source + coupling(top, "d", "g") * line)


# The diode node d4 carries Cd4 (T4's diode, the gates of T3, T5 and T6 and the
# drains on d4) against G4. A copy whose drain stands on a cascode swings that
# drain by A = v_k/v_d4, two to three times v_d4 against its phase once the
# line follows, so its gate-drain charge loads d4 by (1 - A) Cgd. The line is
# taken as driven by d4 alone here.
def mirror_admittance(devices, bias, cascodes, s):
    _, sources = line_response(devices, bias, cascodes, {"d4": 1.0}, s)
    miller = sum(
        coupling(device(devices, cascode.copy), "g", "d") * sources[name]
        for name, cascode in cascodes.items()
        if cascode.gate == "d4"
    )
    return core(devices).g4 + s * (mirror_capacitance(devices) - miller)


# With y driven, each mirror pole is read against the x pin's current. For
# vx = 1 the x node gives vg = N/M, T2's drain takes i2 = (Pg vg - Px)/e and
# the pin passes G_x + s C_w (R1 or R2 and the wire). i2 exceeds the pin's
# current by what XI1 and the x node's capacitance draw, some 6 % at 300 MHz.
# A further current drawn from x reaches T2's drain as Pg/(e M) of it.
def y_drive(devices, loads, s):
    loop = core(devices)
    t2, i1 = device(devices, "xt2"), device(devices, "xi1")
    m = t2["gm"] / loop.e + s * coupling(t2, "s", "g")
    c_x = node_capacitance(t2, "s") + node_capacitance(i1, "d") + loads.c_x
    n = loads.g_x + i1["gds"] + loop.b2 / loop.e + s * c_x
    v_g = n / m
    drive_g, drive_x = drain_drive(devices, s)
    return v_g, (drive_g * v_g - drive_x) / loop.e, loads.g_x + s * loads.c_x, drive_g / (loop.e * m)


# ccii_pos: vd4 = -i2/Y4, T6C passes its share to z, and XI2 takes part of
# z's current from the load Rq || C1. The bench reads against 100 kHz, where
# XI2 takes gds_I2 Rq of it, while above the C1 corner (about 15 MHz) it takes
# none.
def mirror_pole_pos(devices, bias, cascodes, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    t6c, i2 = device(devices, "xt6c"), device(devices, "xi2")
    _, drain, pin, _ = y_drive(devices, loads, s)
    v_d4 = -drain / mirror_admittance(devices, bias, cascodes, s)
    line, sources = line_response(devices, bias, cascodes, {"d4": v_d4}, s)
    passed = cascode_current(t6c, sources["xt6c"], line, s)
    load = loads.r_q / (1 + s * loads.r_q * loads.c_q)
    sink = i2["gds"] + s * (node_capacitance(i2, "d") + node_capacitance(t6c, "d"))
    return pole(frequency, passed / (1 + sink * load) / pin)


# A follower such as T2R over XI1R or T15 over XI3 moves its source by
#   F = vs/vg = (gm + s Csg)/(gm + gmb + gds + gds_sink + s Cs)
# with Cs its source and the sink's drain, and so draws
#   ((gds_sink + s (Cs - Cds)) F - s (Csg + Cdg)) vg
# from its drain. Of a current i that its sink draws more it passes
# (gm + gmb + gds)/(gm + gmb + gds + gds_sink + s Cs) i on to the drain.
class Follower(NamedTuple):
    follow: complex
    drawn: complex
    passed: complex


def follower(top, sink, s):
    through = top["gm"] + top["gmb"] + top["gds"]
    c_s = node_capacitance(top, "s") + node_capacitance(sink, "d")
    c_sg = coupling(top, "s", "g")
    source = through + sink["gds"] + s * c_s
    follow = (top["gm"] + s * c_sg) / source
    drawn = (sink["gds"] + s * (c_s - top["cds"])) * follow - s * (c_sg + coupling(top, "d", "g"))
    return Follower(follow, drawn, through / source)


# The sink line vbn is the diode XN0 with XP1's output conductance against
# every sink's gate, some 10 pF, so it is held only below about 12 MHz. Above
# that the sinks' gate-drain charges divide the swings of x and xr onto it,
#   v_bn = s (Cgd_I1 vx + Cgd_I1R vxr)/(gm_N0 + gds_N0 + gds_P1 + s C_bn)
# about 2 % of vx, and each sink then draws gm v_bn more from its drain.
def sink_line(devices, bias, sinks, nodes, s):
    diode, feed = device(bias, SINK_DIODE), device(bias, SINK_FEED)
    capacitance = node_capacitance(diode, "gd") + node_capacitance(feed, "d")
    capacitance += sum(node_capacitance(device(devices, name), "g") for name in sinks)
    pushed = sum(coupling(device(devices, name), "g", "d") * nodes.get(drain, 0.0) for name, drain in sinks.items())
    return s * pushed / (diode["gm"] + diode["gds"] + feed["gds"] + s * capacitance)


# ccii_neg: T6 feeds the diode T13 at n, and T14 copies n through T14C to z,
# which the bench holds. The line vbpc carries the sources under d4's copies
# (d3, d5), under n's (d14) and, through T3P, the swing of g, which reaches d3
# wholly where T3P leaves saturation. Each source is a sum over d4, n and g,
# v_k = U_k4 vd4 + U_kn vn + U_kg vg, from the line's form with one node
# driven at a time, and the copies' gate-drain charges carry these swings back
# to d4 and n.
#
# T15's gate gz hangs on the diode T18 to z, and T15's gate-drain charge lifts
# it with n: vgz = (s Cgd15 vn + i17)/Ygz, Ygz = gm18 + gds18 + gds17 +
# s Cgz - s Cgs15 F15, where i17 is what XT21's share of the sink line sends
# through T20 and T17. T18 passes gm18 vgz straight to z, and T15 draws its
# follower current from n.
#
# With vx = 1 the nodes are
#   d4:  Y4 vd4 = -i2 + P vn + s sum Cgd U_kg vg,  P = s (Cgd6 + sum Cgd U_kn)
#   n:   Yn vn = -R vd4 + T,  R = gm6 - s (Cdg6 + Cgd14 U_14d4)
# where Y4 = G4 + s (Cd4 - sum Cgd U_k4) over d4's copies, and
# Yn = gn + s (Cn - Cgd14 U_14n) plus what T15 draws through gz. Cn is T13's
# diode, T14's gate and the drains of T6, T15 and T2R, and gn has T15 only as
# a cascode over XI3. T collects what T2R draws from n with g, what it and
# T15 pass of the sink line's currents, and T14's charge with the swing of
# d14 in g. Eliminating vn leaves
#   vd4 = (-i2 + Q + P T/Yn)/(Y4 + P R/Yn),  vn = (T - R vd4)/Yn
# with Q the d4 equation's terms in vg. i2 and the d4 equation carry what XI1
# and XS1 draw on the sink line.
def mirror_transfer_neg(devices, bias, wiring, loads, s):
    names = ("xt6", "xt13", "xt14", "xt14c", "xt15", "xt17", "xt18", "xt20", "xt21", "xt2r", "xi1r", "xi3")
    t6, t13, t14, t14c, t15, t17, t18, t20, t21, replica, replica_sink, i3 = (device(devices, name) for name in names)
    cascodes = wiring.cascodes
    v_g, drain, pin, into_x = y_drive(devices, loads, s)
    replica_follower = follower(replica, replica_sink, s)
    lift_follower = follower(t15, i3, s)

    # the sink line and what its sinks draw
    v_bn = sink_line(devices, bias, wiring.sinks, {"x": 1.0, "xr": replica_follower.follow * v_g}, s)
    drawn = {name: device(devices, name)["gm"] * v_bn for name in wiring.sinks}
    drain = drain + drawn.get("xi1", 0.0) * into_x + drawn.get("xs1", 0.0)
    through_20 = t20["gm"] + t20["gds"] + t21["gds"]
    c_20 = node_capacitance(t20, "gd") + node_capacitance(t17, "g") + node_capacitance(t21, "d")
    i_17 = t17["gm"] * drawn.get("xt21", 0.0) / (through_20 + s * c_20)

    # gz
    c_gz = node_capacitance(t18, "gd") + node_capacitance(t17, "d") + node_capacitance(t15, "g")
    y_gz = t18["gm"] + t18["gds"] + t17["gds"] + s * (c_gz - coupling(t15, "g", "s") * lift_follower.follow)
    lift = s * coupling(t15, "g", "d") / y_gz
    to_z = t18["gm"] + t18["gds"] + s * (coupling(t18, "s", "g") + coupling(t18, "s", "d"))

    # each source per volt on d4, n and g
    swing = {node: line_response(devices, bias, cascodes, {node: 1.0}, s)[1] for node in ("d4", "n", "g")}
    under_d4 = {
        name: coupling(device(devices, cascode.copy), "g", "d")
        for name, cascode in cascodes.items()
        if cascode.gate == "d4"
    }

    def back_to_d4(node):
        return s * sum(charge * swing[node][name] for name, charge in under_d4.items())

    c_gd14 = coupling(t14, "g", "d")
    y_4 = core(devices).g4 + s * mirror_capacitance(devices) - back_to_d4("d4")
    p = s * coupling(t6, "g", "d") + back_to_d4("n")
    q = back_to_d4("g") * v_g
    g_n = t13["gm"] + t13["gds"] + t6["gds"] + cascode_output(i3, t15)
    c_n = node_capacitance(t13, "gd") + node_capacitance(t14, "g")
    c_n += sum(node_capacitance(other, "d") for other in (t6, t15, replica))
    y_n = g_n + s * (c_n - c_gd14 * swing["n"]["xt14c"]) + lift_follower.drawn * lift
    r = t6["gm"] - s * (coupling(t6, "d", "g") + c_gd14 * swing["d4"]["xt14c"])
    t = (s * c_gd14 * swing["g"]["xt14c"] - replica_follower.drawn) * v_g
    t = t - replica_follower.passed * drawn.get("xi1r", 0.0) - lift_follower.passed * drawn.get("xi3", 0.0)
    t = t - lift_follower.drawn * i_17 / y_gz

    v_d4 = (-drain + q + p * t / y_n) / (y_4 + p * r / y_n)
    v_n = (t - r * v_d4) / y_n
    line, sources = line_response(devices, bias, cascodes, {"d4": v_d4, "n": v_n, "g": v_g}, s)
    i_z = cascode_current(t14c, sources["xt14c"], line, s) + to_z * (lift * v_n + i_17 / y_gz)
    i_z = i_z - drawn.get("xi4", 0.0) - drawn.get("xt19", 0.0)
    return i_z / pin


def mirror_pole_neg(devices, bias, wiring, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return pole(frequency, mirror_transfer_neg(devices, bias, wiring, loads, s))


# ccii_buffer: the bench reads d4 against a current into x with y held. From
# about 100 MHz the loop no longer holds g, so the current splits between T2,
# which works common-gate into d4, and the x node's capacitance. With vg/vx
# from the g equation at vy = 0,
#   vg/vx = (s Cgx - k Px/e)/(g1 + s Cg - k Pg/e)
#   i_x = gds_I1 vx + s Cx vx - (gm2 vg - b2 vx)/e - s Cxg vg
#   vd4/i_x = -(Pg vg - Px vx)/(e i_x Y4)
# T2's drain takes its share of the channel charge (cds2, cdg2), which keeps
# this reading well above what Cgs alone would give.
def mirror_pole_buffer(devices, bias, cascodes, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = core(devices)
    t2, i1 = device(devices, "xt2"), device(devices, "xi1")
    mirror = mirror_admittance(devices, bias, cascodes, s)
    k = loop_gain(devices, mirror, s)
    drive_g, drive_x = drain_drive(devices, s)
    gate = (s * coupling(t2, "g", "s") - k * drive_x / loop.e) / (
        loop.g1 + s * gate_capacitance(devices, loads) - k * drive_g / loop.e
    )
    channel = (t2["gm"] * gate - loop.b2) / loop.e
    c_x = node_capacitance(t2, "s") + node_capacitance(i1, "d")
    current = i1["gds"] + s * c_x - channel - s * coupling(t2, "s", "g") * gate
    drain = (drive_g * gate - drive_x) / loop.e
    return pole(frequency, -drain / current / mirror)


def design_figures(conveyor, devices, bias, wiring, loads, frequency):
    epsilon = tracking(devices, loads)
    r_x = x_resistance(devices)
    r_y = y_resistance(devices, loads)
    x_pole = pole(frequency, x_response(devices, bias, wiring.cascodes, loads, frequency))
    if conveyor == "pos":
        mirror_pole = mirror_pole_pos(devices, bias, wiring.cascodes, loads, frequency)
        return Figures(epsilon, r_x, r_y, z_resistance_pos(devices), x_pole, mirror_pole)
    if conveyor == "neg":
        mirror_pole = mirror_pole_neg(devices, bias, wiring, loads, frequency)
        return Figures(epsilon, r_x, r_y, z_resistance_neg(devices), x_pole, mirror_pole)
    if conveyor == "buffer":
        mirror_pole = mirror_pole_buffer(devices, bias, wiring.cascodes, loads, frequency)
        return Figures(epsilon, r_x, r_y, None, x_pole, mirror_pole)
    raise BudgetError(f"no design equations for {conveyor}")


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
