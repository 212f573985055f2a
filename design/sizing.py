import argparse
import math
import re
import sys
from collections import namedtuple
from fractions import Fraction
from pathlib import Path

from gmid.lookup import TableError, lookup
from gmid.ngspice_run import NgspiceError, corner_lib, run_deck

REPO = Path(__file__).resolve().parents[1]
RUN_FOLDER = REPO / "build" / "sizing"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KIT_MIN_WIDTH_UM = 0.15
MIN_FINGER_UM = 0.3
GRID_UM = 0.01

# the tables hold 5 um fingers; nmos vth falls about 2 mV per um of finger width above 2 um
# and pmos vth climbs steeply above 12 um, so fingers far from 5 um stray from the table
TABLE_FINGER_UM = 5.0

Device = namedtuple(
    "Device", "block name kind role l_um id_ua finger_um gm_id vds vsb match fixed_ng gate",
    defaults=(None, None, None),
)

# each row is set one of three ways:
# gm_id: ng = round(I / (id_per_um at the target) / finger), so W = ng x finger
# match: same kind, L and finger as the named row, ng scaled by current, so mirror ratios stay exact;
#   match names a row of the same block, or another block's as block.name
# fixed_ng: a size not set by gm/ID, the reason in the role; gate, if given, names the row whose VGS
#   drives this one, and the current follows from it
# vds and vsb must be table values: vds 0.15 or 0.5, vsb 0 or 0.32 (nmos), 0 (pmos)
DEVICES = [
    # block, name, kind, role, L um, I uA, finger um, gm/ID, vds, vsb
    Device("bias_tree", "XD0", "nmos", "diode of the bench current", 2, 10, 8, 13.5, 0.5, 0),
    Device("bias_tree", "XM1", "nmos", "mirror of XD0 into the pmos line", 2, 40, 8, None, 0.5, 0, match="XD0"),
    Device("bias_tree", "XP0", "pmos", "pmos line diode, vbp", 2, 40, 10, 11.4, 0.5, 0),
    Device("bias_tree", "XP1", "pmos", "mirror of XP0 into the nmos line", 2, 40, 10, None, 0.5, 0, match="XP0"),
    Device("bias_tree", "XN0", "nmos", "nmos line diode, vbn; weak inversion for the sinks", 2, 40, 8, 17.1, 0.5, 0),
    Device("bias_tree", "XP2", "pmos", "replica of the conveyor mirror diode", 0.26, 10, 10, None, 0.5, 0,
           match="ccii_pos.XT4"),
    Device("bias_tree", "XP3", "pmos", "replica of the conveyor cascode, vbpc", 0.26, 10, 10, None, 0.5, 0,
           match="ccii_pos.XT5C"),
    Device("bias_tree", "XM2", "nmos", "sink of the vbpc stack, off vbw for headroom", 2, 10, 8, None, 0.15, 0,
           match="XN2"),
    Device("bias_tree", "XP4", "pmos", "mirror of XP0 into the vbw line", 2, 10, 10, None, 0.5, 0, match="XP0"),
    Device("bias_tree", "XN2", "nmos", "vbw line diode, deep weak inversion", 2, 10, 8, 24.5, 0.5, 0),

    Device("ccii_pos", "XT2", "nmos", "input, x side", 1, 160, 4, 16.8, 0.5, 0.32),
    Device("ccii_pos", "XT1", "nmos", "input, y side diode", 1, 20, 4, None, 0.5, 0.32, match="XT2"),
    Device("ccii_pos", "XT4", "pmos", "mirror diode", 0.26, 160, 10, 21.2, 0.5, 0),
    Device("ccii_pos", "XT3", "pmos", "mirror to T1", 0.26, 20, 10, None, 0.5, 0, match="XT4"),
    Device("ccii_pos", "XT5", "pmos", "mirror to T7", 0.26, 20, 10, None, 0.5, 0, match="XT4"),
    Device("ccii_pos", "XT5C", "pmos", "cascode of XT5", 0.26, 20, 10, None, 0.5, 0, match="XT6C"),
    Device("ccii_pos", "XT6", "pmos", "mirror to z", 0.26, 160, 10, None, 0.5, 0, match="XT4"),
    Device("ccii_pos", "XT6C", "pmos", "cascode of XT6", 0.26, 160, 10, 21.2, 0.5, 0),
    Device("ccii_pos", "XT7", "nmos", "y return diode", 4, 20, 8, 17.2, 0.5, 0),
    Device("ccii_pos", "XT8", "nmos", "y return sink", 4, 20, 8, None, 0.15, 0, match="XT7"),
    Device("ccii_pos", "XI1", "nmos", "sink at x", 2, 160, 8, None, 0.15, 0, match="bias_tree.XN0"),
    Device("ccii_pos", "XI2", "nmos", "sink at z, no cascode", 2, 160, 8, None, 0.15, 0, match="XI1"),
    Device("ccii_pos", "XS1", "nmos", "start-up; fixed: two 1 um fingers at L 2 um, about 1 uA off vbn", 2, None, 1,
           None, 0.5, 0, fixed_ng=2, gate="bias_tree.XN0"),

    Device("ccii_neg", "XT2", "nmos", "input, x side", 1, 160, 4, 16.8, 0.5, 0.32),
    Device("ccii_neg", "XT1", "nmos", "input, y side diode", 1, 20, 4, None, 0.5, 0.32, match="XT2"),
    Device("ccii_neg", "XT4", "pmos", "mirror diode; fixed: L 0.5 um for the Early voltage of XT3, whose drain sits"
           " on the input gate node, at 0.67 uA/um so that T2's drain sits nearer that node", 0.5, 160, 7.5, None, 0.5,
           0, fixed_ng=32),
    Device("ccii_neg", "XT3", "pmos", "mirror to T1", 0.5, 20, 7.5, None, 0.5, 0, match="XT4"),
    Device("ccii_neg", "XT5", "pmos", "mirror to T7", 0.5, 20, 7.5, None, 0.5, 0, match="XT4"),
    Device("ccii_neg", "XT5C", "pmos", "cascode of XT5", 0.26, 20, 10, None, 0.5, 0, match="XT14C"),
    Device("ccii_neg", "XT6", "pmos", "mirror into node n, no cascode", 0.5, 160, 7.5, None, 0.5, 0, match="XT4"),
    Device("ccii_neg", "XT7", "nmos", "y return diode", 4, 20, 8, 17.2, 0.5, 0),
    Device("ccii_neg", "XT8", "nmos", "y return sink", 4, 20, 8, None, 0.15, 0, match="XT7"),
    Device("ccii_neg", "XI1", "nmos", "sink at x", 2, 160, 8, None, 0.15, 0, match="bias_tree.XN0"),
    Device("ccii_neg", "XT2R", "nmos", "replica of the x side into node n", 1, 160, 4, None, 0.5, 0.32,
           match="XT2"),
    Device("ccii_neg", "XI1R", "nmos", "replica of the x sink", 2, 160, 8, None, 0.15, 0, match="XI1"),
    Device("ccii_neg", "XT15", "nmos", "copy of the z side into node n; fixed: a quarter of XT2's density, deep in"
           " weak inversion for its drain headroom at 1.08 V", 1, 80, 4, None, 0.5, 0.32, fixed_ng=64),
    Device("ccii_neg", "XI3", "nmos", "copy of the z sink", 2, 80, 8, None, 0.15, 0, match="XI4"),
    Device("ccii_neg", "XT13", "pmos", "diode at node n; fixed: 0.5 uA/um at L 0.26 um, which holds n within 70 mV"
           " above XT4's drain", 0.26, 80, 10, None, 0.5, 0, fixed_ng=16),
    Device("ccii_neg", "XT14", "pmos", "mirror of XT13 to z", 0.26, 80, 10, None, 0.5, 0, match="XT13"),
    Device("ccii_neg", "XT14C", "pmos", "cascode of XT14", 0.26, 80, 10, None, 0.5, 0, match="ccii_pos.XT6C"),
    Device("ccii_neg", "XI4", "nmos", "sink at z, no cascode; fixed: half XI1's density on its own gate line, for"
           " the trough at 125 C", 2, 80, 8, None, 0.15, 0, fixed_ng=32),
    Device("ccii_neg", "XT20", "pmos", "diode of the z level shift source, half XP0's density for headroom", 2, 20,
           10, 14.8, 0.5, 0),
    Device("ccii_neg", "XT21", "nmos", "sink under the XT20 diode", 2, 20, 8, None, 0.5, 0, match="bias_tree.XN0"),
    Device("ccii_neg", "XT17", "pmos", "source of the z level shift", 2, 20, 10, None, 0.5, 0, match="XT20"),
    Device("ccii_neg", "XT18", "nmos",
           "z level shift diode; fixed: 2.7 times XT15's density, its extra gate drop makes up for XT15's drain"
           " voltage so zr sits at z", 1, 20, 4, None, 0.5, 0.32, fixed_ng=6),
    Device("ccii_neg", "XT19", "nmos", "return of the z level shift current", 2, 20, 8, None, 0.15, 0, match="XI4"),
    Device("ccii_neg", "XT22", "pmos", "copy of XT20 into the z sinks' gate line", 2, 20, 10, None, 0.5, 0,
           match="XT20"),
    Device("ccii_neg", "XT23", "nmos", "diode of the z sinks' gate line; fixed: 3.2 times narrower than XI4, which"
           " keeps the z sinks near their current on vbn", 2, 20, 8, None, 0.5, 0, fixed_ng=10),
    Device("ccii_neg", "XS1", "nmos", "start-up of the mirror; fixed: two 1 um fingers at L 2 um, about 1 uA off"
           " vbn", 2, None, 1, None, 0.5, 0, fixed_ng=2, gate="bias_tree.XN0"),

    Device("ccii_buffer", "XT2", "nmos", "input, x side", 1, 80, 4, 20.7, 0.5, 0.32),
    Device("ccii_buffer", "XT1", "nmos", "input, y side diode; fixed: a quarter wider than an eighth of XT2, which"
           " centres the filter's output offset", 1, 10, 4, None, 0.5, 0.32, fixed_ng=5),
    Device("ccii_buffer", "XT4", "pmos", "mirror diode", 0.26, 80, 10, 21.2, 0.5, 0),
    Device("ccii_buffer", "XT3", "pmos", "mirror to T1", 0.26, 10, 10, None, 0.5, 0, match="XT4"),
    Device("ccii_buffer", "XT5", "pmos", "mirror to T7", 0.26, 10, 10, None, 0.5, 0, match="XT4"),
    Device("ccii_buffer", "XT5C", "pmos", "cascode of XT5", 0.26, 10, 10, 21.2, 0.5, 0),
    Device("ccii_buffer", "XT7", "nmos", "y return diode", 4, 10, 8, 17.2, 0.5, 0),
    Device("ccii_buffer", "XT8", "nmos", "y return sink", 4, 10, 8, None, 0.15, 0, match="XT7"),
    Device("ccii_buffer", "XI1", "nmos", "sink at x", 2, 80, 8, None, 0.15, 0, match="bias_tree.XN0"),
    Device("ccii_buffer", "XS1", "nmos", "start-up; fixed: one 1 um finger at L 2 um, about 0.6 uA off vbn", 2,
           None, 1, None, 0.5, 0, fixed_ng=1, gate="bias_tree.XN0"),
]

Switch = namedtuple("Switch", "block name role l_um c_bit_pf finger_um fingers")

# both banks switch the same bits
SWITCHES = [
    # block, name, role, L um, capacitor switched pF, finger um, fingers
    switch
    for bank in ("trim_bank", "trim_bank_grounded")
    for switch in (
        Switch(bank, "XS0", "switch of bit 0; fixed by R_on: 10 um fingers", 0.13, 0.383, 10, 2),
        Switch(bank, "XS1", "switch of bit 1; fixed by R_on: 10 um fingers", 0.13, 0.782, 10, 4),
        Switch(bank, "XS2", "switch of bit 2; fixed by R_on: 10 um fingers", 0.13, 1.596, 10, 8),
        Switch(bank, "XS3", "switch of bit 3; fixed by R_on: 10 um fingers", 0.13, 3.200, 10, 14),
    )
]

# trim switch conditions, gate at the 1.08 V supply
SWITCH_CORNER = "ss"
SWITCH_TEMPERATURE = -40
SWITCH_VGS = 0.66
SWITCH_VSB = 0.42
SWITCH_VDS = 0.01
CUTOFF_HZ = 10e6
RC_SHARE = 0.01


class SizingError(RuntimeError):
    pass


def to_grid(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 2)


def device_key(block, name):
    return f"{block.lower()}.{name.upper()}"


def reference_key(device, name):
    return device_key(*name.split(".")) if "." in name else device_key(device.block, name)


def ratio_text(ratio):
    fraction = Fraction(ratio).limit_denominator(1000)
    return str(fraction.numerator) if fraction.denominator == 1 else f"{fraction.numerator}/{fraction.denominator}"


def check_row(key, device, rows):
    ways = [way for way, value in (("gm_id", device.gm_id), ("match", device.match), ("fixed_ng", device.fixed_ng))
            if value is not None]
    if len(ways) != 1:
        raise SizingError(f"{key}: set by exactly one of gm_id, match, fixed_ng (got {ways or 'none'})")
    if (device.id_ua is None) == (device.gate is None):
        raise SizingError(f"{key}: give either a current or a gate row")
    if device.gate is not None and device.fixed_ng is None:
        raise SizingError(f"{key}: only a fixed row takes its current from a gate row")
    if device.finger_um < KIT_MIN_WIDTH_UM:
        raise SizingError(f"{key}: finger width {device.finger_um} um is below the kit minimum")
    for name in (device.match, device.gate):
        if name is not None and reference_key(device, name) not in rows:
            raise SizingError(f"{key} refers to {name}, which is not in the list")


def size_devices(devices):
    rows = {device_key(d.block, d.name): d for d in devices}
    if len(rows) != len(devices):
        raise SizingError("a device is listed twice")
    for key, device in rows.items():
        check_row(key, device, rows)

    # fingers, matched rows after their reference
    fingers = {}
    exact = {}

    def fingers_of(key, chain=()):
        if key in fingers:
            return fingers[key]
        if key in chain:
            raise SizingError(f"match loop through {' -> '.join(chain + (key,))}")
        device = rows[key]

        if device.fixed_ng is not None:
            count = device.fixed_ng
        elif device.match is None:
            point = lookup(device.kind, "tt", device.l_um, device.vds, device.vsb, gm_id=device.gm_id)
            exact[key] = device.id_ua * 1e-6 / point["id_per_um"] / device.finger_um
            count = max(1, math.floor(exact[key] + 0.5))
        else:
            reference = rows[reference_key(device, device.match)]
            if reference.id_ua is None:
                raise SizingError(f"{key} matches {device.match}, which has no set current")
            if (reference.kind, reference.l_um, reference.finger_um) != (device.kind, device.l_um, device.finger_um):
                raise SizingError(f"{key} matches {device.match} but differs in kind, L or finger width")
            scaled = fingers_of(reference_key(device, device.match), chain + (key,)) * device.id_ua / reference.id_ua
            count = round(scaled)
            if count < 1 or not math.isclose(scaled, count, abs_tol=1e-9):
                raise SizingError(f"{key}: the current ratio to {device.match} gives {scaled:g} fingers")
        fingers[key] = count
        return count

    for key in rows:
        fingers_of(key)
    widths = {key: to_grid(count * rows[key].finger_um) for key, count in fingers.items()}

    # currents; a gate row carries what its reference's VGS drives through it
    currents = {}
    for key, device in rows.items():
        if device.gate is None:
            currents[key] = device.id_ua
            continue
        driver_key = reference_key(device, device.gate)
        driver = rows[driver_key]
        if driver.gate is not None:
            raise SizingError(f"{key}: its gate row {device.gate} is itself driven by a gate row")
        driver_point = lookup(driver.kind, "tt", driver.l_um, driver.vds, driver.vsb,
                              id_per_um=driver.id_ua * 1e-6 / widths[driver_key])
        point = lookup(device.kind, "tt", device.l_um, device.vds, device.vsb, vgs=driver_point["vgs"])
        currents[key] = point["id_per_um"] * widths[key] * 1e6

    # operating points at the held current
    results = []
    for key, device in rows.items():
        width = widths[key]
        density = currents[key] * 1e-6 / width
        typical = lookup(device.kind, "tt", device.l_um, device.vds, device.vsb, id_per_um=density)
        slow = lookup(device.kind, "ss", device.l_um, device.vds, device.vsb, id_per_um=density)

        # how the row was set
        if device.gm_id is not None:
            setting = f"gm/ID {device.gm_id:g}, {exact[key]:.2f} ng"
        elif device.match is not None:
            ratio = device.id_ua / rows[reference_key(device, device.match)].id_ua
            setting = f"= {device.match} x {ratio_text(ratio)}"
        else:
            setting = "fixed"

        # flags
        notes = []
        if device.finger_um < MIN_FINGER_UM:
            notes.append(f"finger under {MIN_FINGER_UM} um")
        if not TABLE_FINGER_UM / 2 <= device.finger_um <= TABLE_FINGER_UM * 2:
            notes.append(f"finger {device.finger_um:g} um, far from the table's {TABLE_FINGER_UM:g} um")
        if max(typical["vdsat"], slow["vdsat"]) >= device.vds:
            notes.append("vdsat above vds")
        results.append({
            "key": key, "device": device, "w_um": width, "fingers": fingers[key], "id_ua": currents[key],
            "setting": setting, "typical": typical, "slow": slow, "notes": notes,
        })
    return results


def switch_deck():
    lines = [
        "* trim switch on-resistance",
        corner_lib(SWITCH_CORNER),
        f".temp {SWITCH_TEMPERATURE}",
        f"vg g 0 {SWITCH_VSB + SWITCH_VGS}",
        f"vs s 0 {SWITCH_VSB}",
    ]

    # one drain source per switch
    for k, switch in enumerate(SWITCHES):
        width = to_grid(switch.finger_um * switch.fingers)
        lines.append(f"XS{k} d{k} g s 0 {MODELS['nmos']} w={width}u l={switch.l_um}u ng={switch.fingers}")
        lines.append(f"vd{k} d{k} 0 {SWITCH_VSB + SWITCH_VDS}")

    # R_on = VDS / ID per switch
    lines += [".control", "set num_threads=1", "option numdgt=7", "op"]
    for k in range(len(SWITCHES)):
        lines.append(f"let ron{k} = {SWITCH_VDS} / (-vd{k}#branch)")
        lines.append(f"print ron{k}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def on_resistances():
    output = run_deck(RUN_FOLDER / "trim_switch", switch_deck())
    values = re.findall(r"^ron(\d+)\s*=\s*(\S+)", output, re.MULTILINE)
    resistances = {int(k): float(value) for k, value in values}
    if sorted(resistances) != list(range(len(SWITCHES))):
        raise SizingError("ngspice did not print every switch's on-resistance")
    result = [resistances[k] for k in range(len(SWITCHES))]
    if any(r <= 0 for r in result):
        raise SizingError(f"non-positive on-resistance {result}")
    return result


def check_switches():
    for switch in SWITCHES:
        if switch.finger_um < KIT_MIN_WIDTH_UM:
            raise SizingError(f"{switch.name}: finger width {switch.finger_um} um is below the kit minimum")
    limits = [RC_SHARE / (2 * math.pi * CUTOFF_HZ * s.c_bit_pf * 1e-12) for s in SWITCHES]

    # report
    results = []
    for switch, resistance, limit in zip(SWITCHES, on_resistances(), limits):
        notes = []
        if switch.finger_um < MIN_FINGER_UM:
            notes.append(f"finger under {MIN_FINGER_UM} um")
        if resistance > limit:
            notes.append("R_on above the limit")
        results.append({
            "key": device_key(switch.block, switch.name), "switch": switch,
            "w_um": to_grid(switch.finger_um * switch.fingers), "r_on": resistance, "limit": limit, "notes": notes,
        })
    return results


def print_sizes(devices, switches):
    header = (f"{'device':<18} {'type':<4} {'W um':>7} {'L um':>5} {'ng':>3} {'I uA':>6} {'gm/ID':>6}"
              f" {'gm uS':>7} {'gds uS':>7} {'gm/gds':>6} {'VGS mV':>6} {'Vdsat':>5} {'fT MHz':>7}"
              f" {'VGS ss':>6} {'Vdsat ss':>8}  {'vds':>4} {'vsb':>4}  {'set by':<24} role")
    print(header)

    # gm/ID rows
    block = None
    for result in devices:
        device, typical, slow = result["device"], result["typical"], result["slow"]
        if block is not None and device.block != block:
            print()
        block = device.block
        role = device.role + ("; " + ", ".join(result["notes"]) if result["notes"] else "")
        print(f"{result['key']:<18} {device.kind:<4} {result['w_um']:>7.2f} {device.l_um:>5.2f} {result['fingers']:>3}"
              f" {result['id_ua']:>6.3g} {typical['gm_id']:>6.2f}"
              f" {typical['gm'] * result['w_um'] * 1e6:>7.1f} {typical['gds'] * result['w_um'] * 1e6:>7.2f}"
              f" {typical['gm'] / typical['gds']:>6.1f} {typical['vgs'] * 1e3:>6.0f} {typical['vdsat'] * 1e3:>5.0f}"
              f" {typical['ft_hz'] / 1e6:>7.0f} {slow['vgs'] * 1e3:>6.0f} {slow['vdsat'] * 1e3:>8.0f}"
              f"  {device.vds:>4g} {device.vsb:>4g}  {result['setting']:<24} {role}")
    print("gm, gds, VGS, Vdsat and fT at tt 27 C; VGS ss and Vdsat ss at ss -40 C, same W and current; mV unless stated")
    print("set by: gm/ID target and the unrounded finger count it asks for; = row x current ratio; fixed size")

    # trim switches
    print()
    print(f"trim switches at {SWITCH_CORNER} {SWITCH_TEMPERATURE} C, VGS {SWITCH_VGS} V, VSB {SWITCH_VSB} V,"
          f" VDS {SWITCH_VDS * 1e3:g} mV; limit: R_on C below {RC_SHARE:.0%} of 1/(2 pi {CUTOFF_HZ / 1e6:g} MHz)")
    print(f"{'device':<18} {'type':<4} {'W um':>7} {'L um':>5} {'ng':>3} {'C pF':>5} {'R_on':>7} {'limit':>7}"
          f" {'R_on C share':>12}  role")
    for result in switches:
        switch = result["switch"]
        share = result["r_on"] * switch.c_bit_pf * 1e-12 * 2 * math.pi * CUTOFF_HZ
        role = switch.role + ("; " + ", ".join(result["notes"]) if result["notes"] else "")
        print(f"{result['key']:<18} {'nmos':<4} {result['w_um']:>7.2f} {switch.l_um:>5.2f} {switch.fingers:>3}"
              f" {switch.c_bit_pf:>5.3f} {result['r_on']:>7.1f} {result['limit']:>7.1f} {share:>12.2%}  {role}")


# as in SPICE, letters after the scale factor are units and are ignored (5um is 5u)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
TRANSISTOR_MODELS = {
    "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos hv", "sg13_hv_pmos": "pmos hv",
}


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise SizingError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}: continuation line before any statement")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def read_circuits(folder):
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise SizingError(f"no circuit files {folder}/*.spice")

    found = {}
    cells = set()
    for path in files:
        # transistors cell by cell
        cell = None
        for line in logical_lines(path):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            word = tokens[0].lower()
            if word == ".subckt":
                if cell is not None:
                    raise SizingError(f"{path}: .subckt {tokens[1]} inside {cell}")
                cell = tokens[1]
                cells.add(cell.lower())
            elif word == ".ends":
                cell = None
            elif word.startswith("x"):
                # the model is the last word before the parameters
                positional = [t for t in tokens if "=" not in t]
                model = positional[-1].lower()
                if model not in TRANSISTOR_MODELS:
                    continue
                key = device_key(cell or "(top)", tokens[0])
                where = f"{path.name} {key}"
                parameters = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
                for name in ("w", "l"):
                    if name not in parameters:
                        raise SizingError(f"{where}: no {name}=")
                if key in found:
                    raise SizingError(f"{where}: defined twice")
                found[key] = {
                    "kind": TRANSISTOR_MODELS[model],
                    "w_um": spice_number(parameters["w"], where) * 1e6,
                    "l_um": spice_number(parameters["l"], where) * 1e6,
                    "fingers": spice_number(parameters.get("ng", "1"), where),
                    "m": spice_number(parameters.get("m", "1"), where),
                }
        if cell is not None:
            raise SizingError(f"{path}: .subckt {cell} has no .ends")
    return found, cells


def compare(devices, switches, folder):
    # both sides keyed block.INSTANCE
    planned = {}
    for result in devices:
        device = result["device"]
        planned[result["key"]] = {"kind": device.kind, "w_um": result["w_um"], "l_um": device.l_um,
                                  "fingers": result["fingers"]}
    for result in switches:
        switch = result["switch"]
        planned[result["key"]] = {"kind": "nmos", "w_um": result["w_um"], "l_um": switch.l_um,
                                  "fingers": switch.fingers}
    circuit, cells = read_circuits(folder)

    def shown(entry):
        return f"{entry['kind']:<4} {entry['w_um']:>8.2f} {entry['l_um']:>5.2f} {entry['fingers']:>3g}"

    # device by device
    print(f"{'device':<20} {'sizing W/L/ng':<23} {'circuit W/L/ng':<23} check")
    problems = 0
    for key in list(planned) + sorted(set(circuit) - set(planned)):
        mine, theirs = planned.get(key), circuit.get(key)
        if mine is None:
            verdict = "only in circuit"
        elif theirs is None:
            cell = key.split(".")[0]
            verdict = "only in sizing" if cell in cells else f"only in sizing (no cell {cell})"
        else:
            differences = []
            if mine["kind"] != theirs["kind"]:
                differences.append("type")
            if abs(mine["w_um"] - theirs["w_um"]) > GRID_UM / 2:
                differences.append("W")
            if abs(mine["l_um"] - theirs["l_um"]) > 5e-4:
                differences.append("L")
            if mine["fingers"] != theirs["fingers"]:
                differences.append("ng")
            if theirs["m"] != 1:
                differences.append("m")
            verdict = "MISMATCH " + " ".join(differences) if differences else "ok"
        if verdict != "ok":
            problems += 1
        left = shown(mine) if mine else "-"
        right = shown(theirs) if theirs else "-"
        print(f"{key:<20} {left:<23} {right:<23} {verdict}")

    print(f"{len(set(planned) | set(circuit))} devices, {problems} not matching")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Size the conveyor lowpass devices from the gm/ID tables.")
    parser.add_argument("--compare", metavar="FOLDER", help="compare with the transistors in FOLDER/*.spice")
    arguments = parser.parse_args()

    try:
        # size, then print or compare
        devices = size_devices(DEVICES)
        switches = check_switches()
        if arguments.compare is None:
            print_sizes(devices, switches)
            return 0
        folder = Path(arguments.compare)
        if not folder.is_absolute() and not folder.exists():
            folder = REPO / folder
        return 1 if compare(devices, switches, folder) else 0
    except (SizingError, TableError, NgspiceError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
