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
    return {
        name: {parameter: value(values, read) for parameter, read in transistor_reads(path, name, device.kind).items()}
        for name, device in devices.items()
    }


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
# mirror inside the loop, k(s) = (a3 gm3 - s Cfb)/(G4 + s Cd4):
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


def loop_gain(devices, s):
    loop = core(devices)
    t2, t3 = device(devices, "xt2"), device(devices, "xt3")
    feedback = coupling(t2, "g", "d") + (0.0 if "xt3p" in devices else coupling(t3, "d", "g"))
    return (loop.k * loop.g4 - s * feedback) / (loop.g4 + s * mirror_capacitance(devices))


def drain_drive(devices, s):
    t2, t3 = device(devices, "xt2"), device(devices, "xt3")
    into_d4 = coupling(t2, "d", "g") + (0.0 if "xt3p" in devices else coupling(t3, "g", "d"))
    return t2["gm"] - s * into_d4, core(devices).b2 + s * t2["cds"]


def x_response(devices, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = core(devices)
    t1, t2, i1 = (device(devices, name) for name in ("xt1", "xt2", "xi1"))
    k = loop_gain(devices, s)
    drive_g, drive_x = drain_drive(devices, s)
    c_gy = coupling(t1, "gd", "s") + loads.c_comp
    c_gx = coupling(t2, "g", "s")
    m = t2["gm"] / loop.e + s * coupling(t2, "s", "g")
    c_x = node_capacitance(t2, "s") + node_capacitance(i1, "d") + loads.c_x
    n = loads.g_x + i1["gds"] + loop.b2 / loop.e + s * c_x
    g = loop.g1 + s * gate_capacitance(devices, loads) - k * drive_g / loop.e
    return (loop.a1 + s * c_gy) * m / (g * n + (k * drive_x / loop.e - s * c_gx) * m)


# The mirror pole is read from the current that follows T2's drain, so each
# form is the diode node d4, Cd4 = T4's diode, the gates of T3, T5 and T6 and
# the drains on d4, against G4' = G4 + gds2, times what stands after it.
def mirror_response(devices, s):
    conductance = core(devices).g4 + device(devices, "xt2")["gds"]
    return 1 / (1 + s * mirror_capacitance(devices) / conductance)


# A cascode whose gate line has the admittance G + sC outside its own Cgs lets
# the line follow its source by beta = s Cgs/(G + s(C + Cgs)), so it passes
#   (gc - gm beta)/(gc + gds_copy + s Cs + s Cgs (1 - beta) - gm beta)
# of its copy's current, gc = gm + gmb + gds. The bench's line is a diode
# stack at 10 uA, about 7 kOhm, so the line follows from some 40 MHz up.
def cascode_response(copy, cascode, line, s):
    through = cascode["gm"] + cascode["gmb"] + cascode["gds"]
    c_gs = coupling(cascode, "s", "g")
    beta = s * c_gs / (line[0] + s * (line[1] + c_gs))
    c_s = node_capacitance(copy, "d") + node_capacitance(cascode, "s") - c_gs
    passed = through - cascode["gm"] * beta
    return passed / (passed + copy["gds"] + s * c_s + s * c_gs * (1 - beta))


def line_admittance(bias, devices, gates, driven):
    upper, lower = (device(bias, name) for name in LINE_DIODES)
    upper = upper["gm"] + upper["gds"]
    lower = lower["gm"] + lower["gmb"] + lower["gds"]
    sink = device(bias, LINE_SINK)
    conductance = upper * lower / (upper + lower) + sink["gds"]
    capacitance = node_capacitance(device(bias, LINE_DIODES[1]), "gd") + node_capacitance(sink, "d")
    capacitance += sum(node_capacitance(device(devices, name), "g") for name in gates if name != driven)
    return conductance, capacitance


# ccii_pos: d4, the z cascode T6C on its line, and the share of z's current
# that XI2 takes from the load Rq || C1. The bench reads against 100 kHz,
# where XI2 takes gds_I2 Rq of it, while above the C1 corner (about 15 MHz)
# it takes none.
def mirror_pole_pos(devices, bias, gates, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    t6, t6c, i2 = (device(devices, name) for name in ("xt6", "xt6c", "xi2"))
    cascode = cascode_response(t6, t6c, line_admittance(bias, devices, gates, "xt6c"), s)
    load = loads.r_q / (1 + s * loads.r_q * loads.c_q)
    sink = i2["gds"] + s * (node_capacitance(i2, "d") + node_capacitance(t6c, "d"))
    return pole(frequency, mirror_response(devices, s) * cascode / (1 + sink * load))


# ccii_neg: T6 feeds the diode T13 at n, Cn = T13's diode, T14's gate and the
# drains of T6, T15 and T2R, and T14 copies n through its cascode to z. The
# replica T2R takes its current from n straight from g, without the delay of
# d4, so n carries
#   i_n = (1 + R_x Y_I1) i_x Hd4 - i_r,   i_r = (Y_r F_r - s Cr) vg
# with Y_I1 = gds_I1 + s Cd_I1 what XI1 draws from x through T2, F_r = vxr/vg
# of T2R's follower, Y_r = gds_I1R + s(Cxr - cds_2r) what xr draws and passes
# on to the drain, Cr T2R's couplings from g into its source and drain, and
# vg = (G_x + b2)/gm2 vx, vx = R_x i_x.
def mirror_pole_neg(devices, bias, gates, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    names = ("xt2", "xt6", "xt13", "xt14", "xt14c", "xt15", "xt2r", "xi1", "xi1r")
    t2, t6, t13, t14, t14c, t15, replica, sink, replica_sink = (device(devices, name) for name in names)
    r_x = 1 / loads.g_x
    v_g = (loads.g_x + sink["gds"] + core(devices).b2) / t2["gm"] * r_x
    through = replica["gm"] + replica["gmb"] + replica["gds"]
    c_xr = node_capacitance(replica, "s") + node_capacitance(replica_sink, "d")
    c_sg = coupling(replica, "s", "g")
    follow = (replica["gm"] + s * c_sg) / (through + replica_sink["gds"] + s * c_xr)
    taken = (replica_sink["gds"] + s * (c_xr - replica["cds"])) * follow - s * (c_sg + coupling(replica, "d", "g"))
    feed = (1 + r_x * (sink["gds"] + s * node_capacitance(sink, "d"))) * mirror_response(devices, s) - taken * v_g

    g_n = t13["gm"] + t13["gds"] + t6["gds"] + t15["gds"]
    c_n = node_capacitance(t13, "gd") + node_capacitance(t14, "g")
    c_n += sum(node_capacitance(drain, "d") for drain in (t6, t15, replica))
    cascode = cascode_response(t14, t14c, line_admittance(bias, devices, gates, "xt14c"), s)
    return pole(frequency, feed / (1 + s * c_n / g_n) * cascode)


# ccii_buffer: the bench reads d4 against a current into x with y held. From
# about 100 MHz the loop no longer holds g, so the current splits between T2,
# which works common-gate into d4, and the x node's capacitance. With vg/vx
# from the g equation at vy = 0,
#   vg/vx = (s Cgx - k Px/e)/(g1 + s Cg - k Pg/e)
#   i_x = gds_I1 vx + s Cx vx - (gm2 vg - b2 vx)/e - s Cxg vg
#   vd4/i_x = -(Pg vg - Px vx)/(e i_x (G4 + s Cd4))
# T2's drain takes its share of the channel charge (cds2, cdg2), which keeps
# this reading well above what Cgs alone would give.
def mirror_pole_buffer(devices, loads, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = core(devices)
    t2, i1 = device(devices, "xt2"), device(devices, "xi1")
    k = loop_gain(devices, s)
    drive_g, drive_x = drain_drive(devices, s)
    gate = (s * coupling(t2, "g", "s") - k * drive_x / loop.e) / (
        loop.g1 + s * gate_capacitance(devices, loads) - k * drive_g / loop.e
    )
    channel = (t2["gm"] * gate - loop.b2) / loop.e
    c_x = node_capacitance(t2, "s") + node_capacitance(i1, "d")
    current = i1["gds"] + s * c_x - channel - s * coupling(t2, "s", "g") * gate
    drain = (drive_g * gate - drive_x) / loop.e
    return pole(frequency, -drain / current / (loop.g4 + s * mirror_capacitance(devices)))


def design_figures(conveyor, devices, bias, gates, loads, frequency):
    epsilon = tracking(devices, loads)
    r_x = x_resistance(devices)
    r_y = y_resistance(devices, loads)
    x_pole = pole(frequency, x_response(devices, loads, frequency))
    if conveyor == "pos":
        return Figures(
            epsilon, r_x, r_y, z_resistance_pos(devices), x_pole, mirror_pole_pos(devices, bias, gates, loads, frequency)
        )
    if conveyor == "neg":
        return Figures(
            epsilon, r_x, r_y, z_resistance_neg(devices), x_pole, mirror_pole_neg(devices, bias, gates, loads, frequency)
        )
    if conveyor == "buffer":
        return Figures(epsilon, r_x, r_y, None, x_pole, mirror_pole_buffer(devices, loads, frequency))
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
