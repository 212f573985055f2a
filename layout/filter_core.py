import json
import math
import os
import subprocess
import sys
import tempfile
from types import SimpleNamespace

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELL_DIR = os.path.join(ROOT, "build", "layout", "pcells")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(ROOT, "design"))

import trim_bank  # noqa: E402

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = 1, 5, 6, 14, 31
M1, M2, M3, M4, M5, TM1 = 8, 10, 30, 50, 67, 126
METALS = (M1, M2, M3, M4, M5, TM1)
VIA = {(M1, M2): 19, (M2, M3): 29, (M3, M4): 49, (M4, M5): 66, (M5, TM1): 125}
PIN, TEXT = 2, 25

# finger geometry of the kit's mos pcells, the pitch being PITCH_BASE plus the gate length
STRIP = 0.15
GATE_OFFSET = 0.34
PITCH_BASE = 0.38
DEVICE_MARGIN = 0.30


# pcells

PCELL_SCRIPT = """
import pya
for name, kind, params, path in REQUESTS:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(path, options)
"""


def mos_params(finger, length, fingers):
    return {"w": "%gu" % (finger * fingers), "l": "%gu" % length, "ng": str(fingers)}


def size_params(width, height):
    return {"w": "%gu" % width, "l": "%gu" % height}


def pcell_name(kind, params):
    return kind + "_" + "_".join(key + value.rstrip("u") for key, value in params.items())


def pcell_path(kind, params):
    return os.path.join(PCELL_DIR, pcell_name(kind, params) + ".gds")


def make_pcells(requests):
    missing = {}
    for kind, params in requests:
        path = pcell_path(kind, params)
        if not os.path.exists(path):
            missing[path] = [pcell_name(kind, params), kind, params, path]
    if not missing:
        return
    os.makedirs(PCELL_DIR, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write("REQUESTS = " + json.dumps(list(missing.values())) + "\n" + PCELL_SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    try:
        subprocess.run(["klayout", "-zz", "-r", script.name], check=True, env=environment)
    finally:
        os.unlink(script.name)
    for path in missing:
        if not os.path.exists(path):
            raise RuntimeError("klayout wrote no %s" % path)


def pcell(library, kind, params):
    name = pcell_name(kind, params)
    for cell in library.cells:
        if cell.name == name:
            return cell
    make_pcells([(kind, params)])
    cell = next(item for item in gdstk.read_gds(pcell_path(kind, params)).cells if item.name == name)

    # pcell texts would name nets in the extraction
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


def instance(cell, library, kind, params, x, y):
    cell.add(gdstk.Reference(pcell(library, kind, params), (snap(x), snap(y))))


# shapes

def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer, datatype=datatype))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(cell, lower, x, y, pad, lower_pad=None):
    # one cut with a pad on each metal, none below where lower_pad is 0
    upper = METALS[METALS.index(lower) + 1]
    square(cell, VIA[(lower, upper)], x, y, 0.19)
    if lower_pad != 0:
        square(cell, lower, x, y, pad if lower_pad is None else lower_pad)
    square(cell, upper, x, y, pad)


def via_fill(cell, layer, x0, y0, x1, y1, size=0.19, space=0.29, inset=0.06):
    x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
    y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * (size + space))
            y = snap(bottom + j * (size + space))
            box(cell, layer, x, y, x + size, y + size)


def overlap(a, b):
    # area shared by two boxes given as (x0, y0, x1, y1)
    return max(0.0, min(a[2], b[2]) - max(a[0], b[0])) * max(0.0, min(a[3], b[3]) - max(a[1], b[1]))


def stack(cell, bottom, top, x0, y0, x1, y1):
    # metals from bottom to top over the box, with the vias between each pair
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        box(cell, metal, x0, y0, x1, y1)
    for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
        if upper == TM1:
            via_fill(cell, VIA[(lower, upper)], x0, y0, x1, y1, 0.42, 0.84, 0.42)
        else:
            via_fill(cell, VIA[(lower, upper)], x0, y0, x1, y1)


def pin(cell, name, layer, x0, y0, x1, y1, texttype=TEXT):
    box(cell, layer, x0, y0, x1, y1, PIN)
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    cell.add(gdstk.Label(name, centre, layer=layer, texttype=texttype))
    return centre + (layer,)


def port(cell, name, layer, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    return pin(cell, name, layer, x0, y0, x1, y1)


# ccii_pos

POS_WIDTH = 86.3
POS_HEIGHT = 69.4
RAIL = 2.0

# drain patterns, one letter per drain of two fingers, upper row first
SINK_ROWS = ("ABBAABBAABBAABBA", "BAABBAABBAABBAAB")          # A XI1 (x), B XI2 (z)
RETURN_ROWS = ("ABBA", "BAAB")                                # A XT7 (d7), B XT8 (y)

# mirror drains named by device (XT4, XT6, XT3, XT5), lower row first
MIRROR_ROWS = ("646464645346464646", "464646463564646464")

PAIR = (4.0, 1.0)
SINK = (8.0, 2.0)
RETURN = (8.0, 4.0)
MIRROR = (10.0, 0.26)
START = (1.0, 2.0)


def pos_devices():
    return [
        ("nmos", mos_params(*PAIR, 8)), ("nmos", mos_params(*PAIR, 2)), ("nmos", mos_params(*PAIR, 1)),
        ("nmos", mos_params(*SINK, 32)), ("nmos", mos_params(*SINK, 1)),
        ("nmos", mos_params(*RETURN, 8)), ("nmos", mos_params(*RETURN, 1)),
        ("nmos", mos_params(*START, 2)),
        ("pmos", mos_params(*MIRROR, 36)), ("pmos", mos_params(*MIRROR, 1)),
        ("pmos", mos_params(*MIRROR, 32)), ("pmos", mos_params(*MIRROR, 4)),
        ("ptap1", size_params(POS_WIDTH - 0.6, 1.0)), ("ptap1", size_params(1.0, 18.2)),
        ("ptap1", size_params(30.3, 1.0)), ("ntap1", size_params(26.96, 1.0)),
        ("ntap1", size_params(mos_width(MIRROR[1], 32), 1.0)), ("ntap1", size_params(mos_width(MIRROR[1], 4), 1.0)),
    ]


def mos(cell, library, kind, finger, length, fingers, x, y):
    instance(cell, library, kind, mos_params(finger, length, fingers), x, y)
    pitch = length + PITCH_BASE
    return {
        "x": x, "y": y, "top": y + finger, "length": length,
        "right": x + mos_width(length, fingers),
        "sd": [x + STRIP + index * pitch for index in range(fingers + 1)],
        "gate": [x + GATE_OFFSET + length / 2 + index * pitch for index in range(fingers)],
    }


def mos_width(length, fingers):
    return fingers * (length + PITCH_BASE) + DEVICE_MARGIN


def tap(cell, library, kind, x, y, width, height):
    instance(cell, library, kind, size_params(width, height), x, y)


def track(cell, y, strips, through=()):
    xs = list(strips) + list(through)
    box(cell, M2, min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
    for x in strips:
        via(cell, M1, x, y, 0.38, 0.29)


def trunk(cell, x, y0, y1, taps=()):
    box(cell, M3, x - 0.19, y0 - 0.19, x + 0.19, y1 + 0.19)
    for y in taps:
        via(cell, M2, x, y, 0.38)


def edge_of(row, side):
    return (row["top"], 1) if side == "top" else (row["y"], -1)


# A shared bar fills the 1.0 um gap between two rows. A dummy's gate tie needs 1.2 um
# between its row and the tap, so that the tie's poly keeps clear of the tap's activ.
def gate_bar(cell, rows, side):
    edge, sign = edge_of(rows[0], side)
    half = rows[0]["length"] / 2
    gates = [gate for row in rows for gate in row["gate"]]
    x0, x1 = min(gates) - half - 0.1, max(gates) + half + 0.1
    box(cell, GATPOLY, x0, edge + sign * 0.10, x1, edge + sign * 0.90)
    for gate in gates:
        box(cell, CONT, gate - 0.08, edge + sign * 0.42, gate + 0.08, edge + sign * 0.58)
    box(cell, M1, x0, edge + sign * 0.37, x1, edge + sign * 0.63)
    return edge + sign * 0.5


def to_bar(cell, row, strips, side):
    edge, sign = edge_of(row, side)
    for x in strips:
        box(cell, M1, x - 0.08, edge, x + 0.08, edge + sign * 0.5)


def to_rail(cell, row, strips, side, rail_y):
    edge, _ = edge_of(row, side)
    for x in strips:
        box(cell, M1, x - 0.08, edge, x + 0.08, rail_y)


def tie_dummy(cell, dummy, side, rail_y):
    edge, sign = edge_of(dummy, side)
    gate = dummy["gate"][0]
    half = max(dummy["length"], 0.30) / 2
    box(cell, GATPOLY, gate - half, edge + sign * 0.10, gate + half, edge + sign * 0.90)
    box(cell, CONT, gate - 0.08, edge + sign * 0.42, gate + 0.08, edge + sign * 0.58)
    box(cell, M1, dummy["sd"][0] - 0.08, edge + sign * 0.37, dummy["sd"][-1] + 0.08, rail_y)
    to_rail(cell, dummy, dummy["sd"], side, rail_y)


# one multi-finger device between two one-finger dummies
def matched_row(cell, library, kind, finger, length, fingers, x, y, gap=0.30):
    left = mos(cell, library, kind, finger, length, 1, x, y)
    row = mos(cell, library, kind, finger, length, fingers, left["right"] + gap, y)
    right = mos(cell, library, kind, finger, length, 1, row["right"] + gap, y)
    return row, [left, right]


def drains(row, pattern, code):
    return [row["sd"][2 * index + 1] for index, item in enumerate(pattern) if item == code]


def sources(row):
    return row["sd"][0::2]


def row_pair(cell, library, unit, fingers, heights, rails):
    # two matched nmos rows on one gate bar, sources and dummies on the rails beside them
    upper, upper_dummies = matched_row(cell, library, "nmos", *unit, fingers, 1.9, heights[0])
    lower, lower_dummies = matched_row(cell, library, "nmos", *unit, fingers, 1.9, heights[1])
    bar = gate_bar(cell, [lower], "top")
    to_rail(cell, upper, sources(upper), "top", rails[0])
    to_rail(cell, lower, sources(lower), "bottom", rails[1])
    for dummy in upper_dummies:
        tie_dummy(cell, dummy, "top", rails[0])
    for dummy in lower_dummies:
        tie_dummy(cell, dummy, "bottom", rails[1])
    return upper, lower, bar


def draw_ccii_pos(library):
    cell = library.new_cell("ccii_pos")

    # rails and substrate ties
    top_rail = POS_HEIGHT - RAIL
    for layer in (M1, M2):
        box(cell, layer, 0, 0, POS_WIDTH, RAIL)
        box(cell, layer, 0, top_rail, POS_WIDTH, POS_HEIGHT)
    x = 0.5
    while x < POS_WIDTH - 0.4:
        via(cell, M1, x, RAIL / 2, 0.38, 0)
        via(cell, M1, x, top_rail + RAIL / 2, 0.38, 0)
        x += 0.8
    pin(cell, "vdd", M2, 0, 0, POS_WIDTH, RAIL)
    pin(cell, "vss", M2, 0, top_rail, POS_WIDTH, POS_HEIGHT)

    ptap_low, ptap_mid, ptap_top = 27.1, 47.5, 67.9
    for y in (ptap_low, ptap_mid, ptap_top):
        tap(cell, library, "ptap1", 0.3, y, POS_WIDTH - 0.6, 1.0)
    for x in (0.3, 47.8, POS_WIDTH - 1.3):
        tap(cell, library, "ptap1", x, ptap_low + 1.6, 1.0, 18.2)
        box(cell, M1, x + 0.16, ptap_low + 0.5, x + 0.84, ptap_mid + 0.5)
    for x in (0.3, POS_WIDTH - 1.3):
        tap(cell, library, "ptap1", x, ptap_mid + 1.6, 1.0, 18.2)
        box(cell, M1, x + 0.16, ptap_mid + 0.5, x + 0.84, ptap_top + 0.5)
    rail_low, rail_mid, rail_top = ptap_low + 0.5, ptap_mid + 0.5, ptap_top - 0.3

    # sinks XI1 and XI2 on vbn, two rows under the vss rail
    sink_upper, sink_lower, vbn_y = row_pair(cell, library, SINK, 32, (58.7, 49.7), (rail_top, rail_mid))
    sink_tracks = {"x": [60.2, 51.2], "z": [62.7, 53.7]}
    for row, pattern, index in ((sink_upper, SINK_ROWS[0], 0), (sink_lower, SINK_ROWS[1], 1)):
        track(cell, sink_tracks["x"][index], drains(row, pattern, "A"))
        track(cell, sink_tracks["z"][index], drains(row, pattern, "B"))

    # y return XT7 and XT8, two rows left in the middle band
    return_upper, return_lower, d7_y = row_pair(cell, library, RETURN, 8, (38.3, 29.3), (rail_mid, rail_low))
    to_bar(cell, return_upper, drains(return_upper, RETURN_ROWS[0], "A"), "bottom")
    to_bar(cell, return_lower, drains(return_lower, RETURN_ROWS[1], "A"), "top")
    y_channel, y_lower, y_link = 41.8, 33.3, 44.0
    track(cell, y_lower, drains(return_lower, RETURN_ROWS[1], "B"), [y_link])
    y_x = 64.55
    track(cell, y_channel, drains(return_upper, RETURN_ROWS[0], "B"), [y_link, y_x])
    trunk(cell, y_link, y_lower, y_channel, [y_lower, y_channel])

    # input pair, T2 T1 T2 in both rows with dummies at the ends
    pair_rows = []
    for y in (42.3, 37.3):
        left = mos(cell, library, "nmos", *PAIR, 1, 49.4, y)
        t2_left = mos(cell, library, "nmos", *PAIR, 8, left["right"] + 0.3, y)
        t1 = mos(cell, library, "nmos", *PAIR, 2, t2_left["right"] + 0.3, y)
        t2_right = mos(cell, library, "nmos", *PAIR, 8, t1["right"] + 0.3, y)
        right = mos(cell, library, "nmos", *PAIR, 1, t2_right["right"] + 0.3, y)
        pair_rows.append((t2_left, t1, t2_right, [left, right]))
    pair_upper, pair_lower = pair_rows
    g_y = gate_bar(cell, list(pair_lower[:3]), "top")
    ptap_pair = 35.1
    tap(cell, library, "ptap1", 49.4, ptap_pair, 30.3, 1.0)
    box(cell, M1, 48.4, ptap_pair + 0.2, 49.7, ptap_pair + 0.8)
    for dummy in pair_upper[3]:
        tie_dummy(cell, dummy, "top", rail_mid)
    for dummy in pair_lower[3]:
        tie_dummy(cell, dummy, "bottom", ptap_pair + 0.5)
    to_bar(cell, pair_upper[1], [pair_upper[1]["sd"][1]], "bottom")
    to_bar(cell, pair_lower[1], [pair_lower[1]["sd"][1]], "top")
    x_x, d4_x, g_x, vbn_x = 57.0, 60.0, 69.0, 74.0
    pair_tracks = {"x": (43.3, 40.3), "d4": (44.5, 39.1), "y": (45.7, 37.9)}
    for index, (t2_left, t1, t2_right, _) in enumerate(pair_rows):
        track(cell, pair_tracks["x"][index], sources(t2_left) + sources(t2_right))
        track(cell, pair_tracks["d4"][index], t2_left["sd"][1::2] + t2_right["sd"][1::2])
        track(cell, pair_tracks["y"][index], sources(t1))

    # start-up XS1 under the pair
    start = mos(cell, library, "nmos", *START, 2, 71.5, 29.3)
    start_bar = gate_bar(cell, [start], "top")
    to_rail(cell, start, sources(start), "bottom", rail_low)
    start_track = 29.8
    track(cell, start_track, [start["sd"][1]], [d4_x])

    # pmos mirror, two rows on one d4 gate line
    mirror_x, mirror_lower_y, mirror_upper_y = 51.64, 3.0, 14.0
    mirror_lower, mirror_dummies_lower = matched_row(cell, library, "pmos", *MIRROR, 36, mirror_x, mirror_lower_y)
    mirror_upper, mirror_dummies_upper = matched_row(cell, library, "pmos", *MIRROR, 36, mirror_x, mirror_upper_y)
    ntap_top = 25.2
    tap(cell, library, "ntap1", mirror_x, 0.5, 26.96, 1.0)
    tap(cell, library, "ntap1", mirror_x, ntap_top, 26.96, 1.0)
    box(cell, M1, mirror_x + 26.46, RAIL / 2, mirror_x + 26.96, ntap_top + 0.5)
    box(cell, NWELL, mirror_x - 0.5, 0.2, mirror_x + 27.46, ntap_top + 1.3)
    d4_y = gate_bar(cell, [mirror_lower], "top")
    to_rail(cell, mirror_lower, sources(mirror_lower), "bottom", RAIL / 2)
    to_rail(cell, mirror_upper, sources(mirror_upper), "top", ntap_top + 0.5)
    for dummy in mirror_dummies_lower:
        tie_dummy(cell, dummy, "bottom", RAIL / 2)
    for dummy in mirror_dummies_upper:
        tie_dummy(cell, dummy, "top", ntap_top + 0.5)
    to_bar(cell, mirror_lower, drains(mirror_lower, MIRROR_ROWS[0], "4"), "top")
    to_bar(cell, mirror_upper, drains(mirror_upper, MIRROR_ROWS[1], "4"), "bottom")

    # cascodes, each in a well of its own tied to its source
    cascode_y, cascode_tap = 4.0, 2.4
    t6c = mos(cell, library, "pmos", *MIRROR, 32, 22.7, cascode_y)
    t5c = mos(cell, library, "pmos", *MIRROR, 4, 46.0, cascode_y)
    for device in (t6c, t5c):
        tap(cell, library, "ntap1", device["x"], cascode_tap, device["right"] - device["x"], 1.0)
        box(cell, NWELL, device["x"] - 0.31, cascode_tap - 0.24, device["right"] + 0.31, device["top"] + 0.31)
        to_rail(cell, device, sources(device), "bottom", cascode_tap + 0.5)
    assert t5c["right"] + 0.31 + 1.8 < mirror_x - 0.5
    assert t6c["right"] + 0.31 + 1.8 < t5c["x"] - 0.31
    vbpc_y = gate_bar(cell, [t6c], "top")
    gate_bar(cell, [t5c], "top")
    vbpc_x, z_x, d7_x = 26.0, 30.0, 40.0
    via(cell, M1, vbpc_x, vbpc_y, 0.38, 0)
    track(cell, vbpc_y, [], [vbpc_x, t5c["gate"][2]])
    via(cell, M1, t5c["gate"][2], vbpc_y, 0.38, 0)
    z_low, d7_low = 6.0, 11.0
    track(cell, z_low, t6c["sd"][1::2])
    track(cell, d7_low, t5c["sd"][1::2], [d7_x])

    # mirror outputs
    d5_x, d6_x = 53.0, 55.0
    lower_tracks = {"6": 4.5, "5": 6.5, "3": 8.5}
    upper_tracks = {"3": 16.5, "5": 18.5, "6": 20.5}
    track(cell, lower_tracks["6"], drains(mirror_lower, MIRROR_ROWS[0], "6") + [t6c["sd"][-1]], [d6_x])
    track(cell, lower_tracks["5"], drains(mirror_lower, MIRROR_ROWS[0], "5") + [t5c["sd"][-1]], [d5_x])
    track(cell, lower_tracks["3"], drains(mirror_lower, MIRROR_ROWS[0], "3"), [g_x])
    track(cell, upper_tracks["6"], drains(mirror_upper, MIRROR_ROWS[1], "6"), [d6_x])
    track(cell, upper_tracks["5"], drains(mirror_upper, MIRROR_ROWS[1], "5"), [d5_x])
    track(cell, upper_tracks["3"], drains(mirror_upper, MIRROR_ROWS[1], "3"), [g_x])
    trunk(cell, d6_x, lower_tracks["6"], upper_tracks["6"], [lower_tracks["6"], upper_tracks["6"]])
    trunk(cell, d5_x, lower_tracks["5"], upper_tracks["5"], [lower_tracks["5"], upper_tracks["5"]])

    # vertical nets
    via(cell, M1, d4_x, d4_y, 0.38, 0)
    trunk(cell, d4_x, d4_y, pair_tracks["d4"][0], [d4_y, start_track] + list(pair_tracks["d4"]))
    via(cell, M1, g_x, g_y, 0.38, 0)
    trunk(cell, g_x, lower_tracks["3"], g_y, [lower_tracks["3"], upper_tracks["3"], g_y])
    via(cell, M1, d7_x, d7_y, 0.38, 0)
    trunk(cell, d7_x, d7_low, d7_y, [d7_low, d7_y])
    via(cell, M1, vbn_x, vbn_y, 0.38, 0)
    via(cell, M1, vbn_x, start_bar, 0.38, 0)
    trunk(cell, vbn_x, start_bar, POS_HEIGHT - 0.19, [start_bar, vbn_y])
    trunk(cell, x_x, pair_tracks["x"][1], POS_HEIGHT - 0.19, list(pair_tracks["x"]) + sink_tracks["x"])
    trunk(cell, y_x, pair_tracks["y"][1], POS_HEIGHT - 0.19, list(pair_tracks["y"]) + [y_channel])
    trunk(cell, z_x, z_low, POS_HEIGHT - 0.19, [z_low] + sink_tracks["z"])
    trunk(cell, vbpc_x, vbpc_y, POS_HEIGHT - 0.19, [vbpc_y])

    # ports
    pins = {"y": y_x, "x": x_x, "z": z_x, "vbn": vbn_x, "vbpc": vbpc_x}
    for name, x in pins.items():
        pin(cell, name, M3, x - 0.19, top_rail + 0.6, x + 0.19, POS_HEIGHT)
    return cell, pins


# ccii_neg

BUS_WIDTH = 0.6
COLUMN_WIDTH = 0.6
RAIL_HEIGHT = 2.0
SPINE_WIDTH = 2.0
WELL_MARGIN = 0.31
TAP_WELL_MARGIN = 0.24

# distances below the active edge of a row with a rail
RAIL_GAP = 0.45
TAP_GAP = 0.9
PTAP_HEIGHT = 0.7
NTAP_HEIGHT = 1.0

# poly bar and gate bus above the active edge
BAR_GAP = 0.45
BAR_HEIGHT = 0.4


# devices in rows

def tap_height(kind):
    return NTAP_HEIGHT if kind == "ntap1" else PTAP_HEIGHT


def make_row(y, finger_width, rail=None, tap=None, buses=None, rail_drop=RAIL_GAP):
    row = SimpleNamespace(y=y, width=finger_width, rail=rail, tap=tap)
    row.buses = {net: y + offset for net, offset in (buses or {}).items()}
    row.rail_top = y - rail_drop
    row.tap_top = row.rail_top - TAP_GAP
    row.tap_bottom = row.tap_top - tap_height(tap)
    row.rail_bottom = row.tap_bottom - 0.1 if tap else row.rail_top - 0.6
    row.bar = y + finger_width + BAR_GAP
    row.bus_points = {}
    row.gate_points = {}
    row.rail_spans = {}
    return row


def gate_bus_y(row):
    return row.bar + BAR_HEIGHT / 2


def rail_y(row):
    return (row.rail_top + row.rail_bottom) / 2


def place(cell, library, row, kind, length, finger_width, x, strips, gates, rail=None):
    rail = rail or row.rail
    fingers = len(gates)
    assert len(strips) == fingers + 1
    instance(cell, library, kind, mos_params(finger_width, length, fingers), x, row.y)
    pitch = PITCH_BASE + length
    top = row.y + finger_width
    uses_rail = False

    for index, net in enumerate(strips):
        center = x + STRIP + index * pitch
        if net == rail:
            box(cell, M1, center - 0.08, row.rail_top, center + 0.08, row.y)
            uses_rail = True
            continue
        level = row.buses[net]
        if level < row.y:
            box(cell, M1, center - 0.08, level - 0.155, center + 0.08, row.y)
        else:
            assert level + 0.155 <= top, (net, level, top)
        via(cell, M1, center, level, 0.31)
        row.bus_points.setdefault(net, []).append(center)

    bar = []
    for index, net in enumerate(gates):
        left = x + GATE_OFFSET + index * pitch
        right = left + length
        center = (left + right) / 2
        if net == rail:
            # dummy gate, contacted under the rail
            pad = max(length, 0.3)
            box(cell, GATPOLY, left, row.rail_top - BAR_HEIGHT, right, row.y)
            box(cell, GATPOLY, center - pad / 2, row.rail_top - BAR_HEIGHT, center + pad / 2, row.rail_top)
            square(cell, CONT, center, row.rail_top - BAR_HEIGHT / 2, 0.16)
            uses_rail = True
            continue
        box(cell, GATPOLY, left, top, right, row.bar)
        square(cell, CONT, center, gate_bus_y(row), 0.16)
        row.gate_points.setdefault(net, []).append(center)
        bar += [left, right]
    if bar:
        box(cell, GATPOLY, min(bar) - 0.1, row.bar, max(bar) + 0.1, row.bar + BAR_HEIGHT)

    end = x + mos_width(length, fingers)
    if uses_rail:
        row.rail_spans.setdefault(rail, []).append((x, end))
        if row.tap:
            instance(cell, library, row.tap, size_params(round(end - x - 0.4, 1), tap_height(row.tap)), x + 0.2,
                     row.tap_bottom)
    return end


def finish_row(cell, row, reach=()):
    for net, points in row.bus_points.items():
        level = row.buses[net]
        box(cell, M2, min(points) - BUS_WIDTH / 2, level - BUS_WIDTH / 2,
            max(points) + BUS_WIDTH / 2, level + BUS_WIDTH / 2)
    for net, points in row.gate_points.items():
        box(cell, M1, min(points) - 0.2, row.bar, max(points) + 0.2, row.bar + BAR_HEIGHT)
    spans = [span for spans in row.rail_spans.values() for span in spans] + list(reach)
    for left, right in spans:
        box(cell, M1, left, row.rail_bottom, right, row.rail_top)


def column(cell, net, x, rows, top=None):
    levels = []
    for row in rows:
        found = False
        if net in row.buses:
            levels.append(row.buses[net])
            row.bus_points.setdefault(net, []).append(x)
            via(cell, M2, x, row.buses[net], 0.6)
            found = True
        if net in row.gate_points:
            levels.append(gate_bus_y(row))
            row.gate_points[net].append(x)
            via(cell, M1, x, gate_bus_y(row), 0.31)
            via(cell, M2, x, gate_bus_y(row), 0.6)
            found = True
        if net in row.rail_spans:
            levels.append(rail_y(row))
            via(cell, M1, x, rail_y(row), 0.31)
            via(cell, M2, x, rail_y(row), 0.6)
            found = True
        if not found:
            raise ValueError("net %s has no place in the row at y %.2f" % (net, row.y))
    low = min(levels) - COLUMN_WIDTH / 2
    high = max(levels) + COLUMN_WIDTH / 2 if top is None else top
    box(cell, M3, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)


# common-centroid orders, one drain per unit of two fingers

def mirrored(half):
    return half + half[::-1]


def unit_strips(rail, units):
    strips = [rail, rail]
    for drain in units:
        strips += [drain, rail]
    return strips + [rail]


def unit_gates(rail, gate, units):
    return [rail] + [gate] * (2 * len(units)) + [rail]


MIRROR_HALF = ["d4", "n", "d4", "n", "d4", "n", "d4", "n", "g",
               "d5", "n", "d4", "n", "d4", "n", "d4", "n", "d4"]
N_LINE_HALF = ["n", "d14", "n", "d14", "n", "d14", "n", "d14"]
DIODE_HALF = ["d20", "gz", "vbz", "gz", "d20", "vbz"]
RETURN_HALF = ["d7", "y", "d7", "y"]

# sinks on vbn, with T21 at the centre of each row
VBN_HALF = ["x", "xr", "x", "xr", "x", "xr", "x", "xr"]

# sinks on vbz; z units hold I4 and T19, vbz units the line's diode T23
VBZ_HALVES = (["z", "zr", "z", "zr", "vbz", "z", "zr", "z", "zr", "z"],
              ["zr", "z", "zr", "z", "z", "vbz", "z", "zr", "z", "zr"])


def sink_rows():
    swapped = [{"x": "xr", "xr": "x"}[net] for net in VBN_HALF]
    first, second = VBZ_HALVES
    return (VBN_HALF + ["d20"] + VBN_HALF[::-1], swapped + ["d20"] + swapped[::-1],
            first + ["vbz"] + first[::-1], second + second[::-1])


# input pair units of four fingers by source, dummies at both ends
PAIR_ORDER = ["xr"] * 4 + ["x"] * 4 + ["y"] + ["x"] * 4 + ["xr"] * 4
PAIR_DRAIN = {"x": "d4", "y": "g", "xr": "n"}


# placement
NEG_WIDTH = 142.0
SPINES = (1.0, NEG_WIDTH - 1.0 - SPINE_WIDTH)
START_X = 3.5
SINK_X = 9.5
PAIR_X = 9.0
PAIR_GAP = 0.6
MIRROR_X = 33.0
N_LINE_X = 100.5
DIODE_X = 4.3
MIRROR_LENGTH = 0.5
MIRROR_FINGER = 7.5
T5C_X = 69.2
T14C_X = 74.6
T15_X = 22.0
T18_X = 111.6
RETURN_X = 31.0

Y_MIRROR = 2.75
Y_CASCODE = 17.6
Y_PAIR = 33.6
Y_SINK_A = 41.1
Y_SINK_B = 52.6
Y_SINK_C = 64.1
Y_SINK_D = 75.6
Y_SPLIT = 87.45
Y_RETURN = 94.95

# vertical metal3 wires: net, x, rows joined
NEG_COLUMNS = [
    ("d4", 60.0, ["mirror", "pair"]),
    ("d4", START_X + 2.53, ["pair", "sink_a"]),
    ("g", 64.0, ["mirror", "cascode"]),
    ("d5", 70.5, ["mirror", "cascode"]),
    ("d14", 83.0, ["mirror", "cascode"]),
    ("n", 100.0, ["mirror", "pair", "split"]),
    ("g", 67.5, ["cascode", "pair"]),
    ("d7", 72.8, ["cascode", "return"]),
    ("d20", 35.0, ["cascode", "sink_a", "sink_b"]),
    ("gz", 40.0, ["cascode", "split"]),
    ("xr", 25.0, ["pair", "sink_a", "sink_b"]),
    ("zr", 30.0, ["sink_c", "sink_d", "split"]),
    ("vbz", 45.0, ["cascode", "sink_c", "sink_d"]),
]
NEG_PORTS = [
    ("x", 50.0, ["pair", "sink_a", "sink_b"]),
    ("y", 65.5, ["pair", "return"]),
    ("z", 80.0, ["cascode", "sink_c", "sink_d", "split"]),
    ("vbpc", 78.0, ["cascode"]),
    ("vbn", 120.0, ["sink_a", "sink_b"]),
]


def tie_span():
    # substrate tie beside the shorter vbn row, for the input pair above it (LU.b)
    left = round(SINK_X + mos_width(2, 2 * len(sink_rows()[0]) + 2) + 1.0, 1)
    return left, round(SPINES[1] - 1.0 - left, 1)


def neg_devices():
    mirror, n_line, diode, y_return = (4 * len(half) + 2 for half in
                                       (MIRROR_HALF, N_LINE_HALF, DIODE_HALF, RETURN_HALF))
    sinks = sorted({2 * len(units) + 2 for units in sink_rows()})
    devices = [("nmos", 4, 1, 4), ("nmos", 4, 1, 2), ("nmos", 4, 1, 64), ("nmos", 4, 1, 6), ("nmos", 1, 2, 2),
               ("nmos", 8, 4, y_return), ("pmos", MIRROR_FINGER, MIRROR_LENGTH, mirror), ("pmos", 10, 0.26, n_line),
               ("pmos", 10, 2, diode), ("pmos", 10, 0.26, 4), ("pmos", 10, 0.26, 16)]
    devices += [("nmos", 8, 2, fingers) for fingers in sinks]
    taps = [("ntap1", MIRROR_LENGTH, mirror), ("ntap1", 0.26, n_line), ("ntap1", 2, diode), ("ntap1", 0.26, 4),
            ("ntap1", 0.26, 16), ("ptap1", 2, 2), ("ptap1", 4, y_return), ("ptap1", 1, 2)]
    taps += [("ptap1", 2, fingers) for fingers in sinks]
    spans = [(kind, round(mos_width(length, fingers) - 0.4, 1)) for kind, length, fingers in taps]
    spans.append(("ptap1", tie_span()[1]))
    return [(kind, mos_params(*size)) for kind, *size in devices] + \
        [(kind, size_params(span, tap_height(kind))) for kind, span in spans]


def well(cell, row, left, right):
    box(cell, NWELL, left - WELL_MARGIN, row.tap_bottom - TAP_WELL_MARGIN,
        right + WELL_MARGIN, row.y + row.width + WELL_MARGIN)


def draw_ccii_neg(library):
    cell = library.new_cell("ccii_neg")
    rows = {}

    # pmos mirror on d4, then the n line
    row = rows["mirror"] = make_row(Y_MIRROR, 10, rail="vdd", tap="ntap1",
                                    buses={"d4": 1.0, "g": 2.4, "d5": 3.8, "n": 5.2, "d14": 6.6})
    units = mirrored(MIRROR_HALF)
    place(cell, library, row, "pmos", MIRROR_LENGTH, MIRROR_FINGER, MIRROR_X, unit_strips("vdd", units),
          unit_gates("vdd", "d4", units))
    units = mirrored(N_LINE_HALF)
    end = place(cell, library, row, "pmos", 0.26, 10, N_LINE_X,
                unit_strips("vdd", units), unit_gates("vdd", "n", units))
    well(cell, row, MIRROR_X, end)

    # d20 diode and its copies in a vdd well, each cascode with its body on its source
    row = rows["cascode"] = make_row(Y_CASCODE, 10, rail="vdd", tap="ntap1",
                                     buses={"d20": 1.0, "gz": 2.4, "g": 3.8, "vbz": 5.2, "d7": 6.6, "z": 8.0})
    units = mirrored(DIODE_HALF)
    end = place(cell, library, row, "pmos", 2, 10, DIODE_X, unit_strips("vdd", units), unit_gates("vdd", "d20", units))
    well(cell, row, DIODE_X, end)
    for source, drain, x, fingers in (("d5", "d7", T5C_X, 4), ("d14", "z", T14C_X, 16)):
        strips = [drain if index % 2 else source for index in range(fingers + 1)]
        end = place(cell, library, row, "pmos", 0.26, 10, x, strips, ["vbpc"] * fingers, rail=source)
        well(cell, row, x, end)

    # input pair and the replica of T2, dummies tied to vss at the spines
    row = rows["pair"] = make_row(Y_PAIR, 4, rail="vss", rail_drop=4.0,
                                  buses={"d4": 0.8, "g": 2.0, "n": 3.2, "x": -1.0, "y": -2.2, "xr": -3.4})
    x = place(cell, library, row, "nmos", 1, 4, PAIR_X, ["vss"] * 3, ["vss"] * 2) + PAIR_GAP
    for source in PAIR_ORDER:
        strips = [source, PAIR_DRAIN[source]] * 2 + [source]
        x = place(cell, library, row, "nmos", 1, 4, x, strips, ["g"] * 4) + PAIR_GAP
    place(cell, library, row, "nmos", 1, 4, x, ["vss"] * 3, ["vss"] * 2)

    # sinks in cross-coupled rows, two on vbn with the start-up device and two on vbz
    for name, y, gate, units in zip(("sink_a", "sink_b", "sink_c", "sink_d"), (Y_SINK_A, Y_SINK_B, Y_SINK_C, Y_SINK_D),
                                    ("vbn", "vbn", "vbz", "vbz"), sink_rows()):
        row = rows[name] = make_row(y, 8, rail="vss", tap="ptap1",
                                    buses={"x": 1.0, "xr": 2.4, "zr": 3.8, "z": 5.2, "d20": 6.6, "vbz": 6.6})
        place(cell, library, row, "nmos", 2, 8, SINK_X, unit_strips("vss", units), unit_gates("vss", gate, units))
    row = rows["sink_a"]
    left, width = tie_span()
    instance(cell, library, "ptap1", size_params(width, PTAP_HEIGHT), left, row.tap_bottom)
    row.buses["d4"] = row.y + 0.5
    place(cell, library, row, "nmos", 2, 1, START_X, ["vss", "d4", "vss"], ["vbn"] * 2)

    # T15 and the z lift
    row = rows["split"] = make_row(Y_SPLIT, 4, buses={"n": 1.2, "gz": 2.8, "zr": -1.0, "z": -2.2})
    place(cell, library, row, "nmos", 1, 4, T15_X, ["zr", "n"] * 32 + ["zr"], ["gz"] * 64)
    place(cell, library, row, "nmos", 1, 4, T18_X, ["z", "gz"] * 3 + ["z"], ["gz"] * 6)

    # y return
    row = rows["return"] = make_row(Y_RETURN, 8, rail="vss", tap="ptap1", buses={"d7": 2.4, "y": 5.2})
    units = mirrored(RETURN_HALF)
    place(cell, library, row, "nmos", 4, 8, RETURN_X, unit_strips("vss", units), unit_gates("vss", "d7", units))
    top = row.bar + BAR_HEIGHT + 0.5 + RAIL_HEIGHT

    # wiring between rows
    for net, x, names in NEG_COLUMNS:
        column(cell, net, x, [rows[name] for name in names])
    pins = {}
    for net, x, names in NEG_PORTS:
        column(cell, net, x, [rows[name] for name in names], top)
        pins[net] = x

    # buses, gate buses and rails, joined to the spines
    left, right = SPINES[0], SPINES[1] + SPINE_WIDTH
    finish_row(cell, rows["mirror"], [(0, NEG_WIDTH)])
    finish_row(cell, rows["cascode"], [(left, DIODE_X)])
    pair_spans = rows["pair"].rail_spans["vss"]
    finish_row(cell, rows["pair"], [(left, pair_spans[0][0]), (pair_spans[-1][1], right)])
    for name in ("sink_a", "sink_b", "sink_c", "sink_d", "return"):
        finish_row(cell, rows[name], [(left, right)])
    finish_row(cell, rows["split"])

    # supply rails along the edges, spines at the sides
    for y in (0, top - RAIL_HEIGHT):
        box(cell, M1, 0, y, NEG_WIDTH, y + RAIL_HEIGHT)
        box(cell, M2, 0, y, NEG_WIDTH, y + RAIL_HEIGHT)
        for index in range(int(NEG_WIDTH / 2) - 1):
            via(cell, M1, 1.5 + 2 * index, y + 0.5, 0.31)
            via(cell, M1, 1.5 + 2 * index, y + RAIL_HEIGHT - 0.5, 0.31)
    box(cell, M1, left, 0, left + SPINE_WIDTH, rows["cascode"].rail_top)
    for x in SPINES:
        box(cell, M1, x, rows["pair"].rail_bottom, x + SPINE_WIDTH, top)

    # pins
    for name, x in pins.items():
        pin(cell, name, M3, x - COLUMN_WIDTH / 2, top - 1.0, x + COLUMN_WIDTH / 2, top, texttype=PIN)
    for name, y in (("vdd", 0), ("vss", top - RAIL_HEIGHT)):
        pin(cell, name, M2, 0, y, NEG_WIDTH, y + RAIL_HEIGHT, texttype=PIN)
    return cell, pins


# trim banks, as the generator of the circuit has them
FIXED_UNITS = trim_bank.FIXED_UNITS
FIXED_SIDE = trim_bank.FIXED_SIDE_UM
BIT_UNITS = tuple(2**bit for bit in range(4))
BIT_SIDES = tuple(trim_bank.side(bit) for bit in range(4))
SWITCH_WIDTH = tuple(width for width, _ in trim_bank.SWITCHES)
SWITCH_FINGERS = tuple(fingers for _, fingers in trim_bank.SWITCHES)
SWITCH_LENGTH = 0.13
SWITCH_PITCH = 16.0
DUMMY_SIDE = max((FIXED_SIDE,) + BIT_SIDES)

# resistors
RES_WIDTH = 4.0
RES_LENGTH = 4.89
RES_ROW = ("dummy", "R1", "R2", "Rq", "R1", "R2", "Rq", "R1", "R2", "dummy")
RES_PITCH = 5.4
CHAINS = {"R1": ("x1", "r1a", "r1b", "in"), "R2": ("x2", "r2a", "r2b", "in"), "Rq": ("v1", "rqa", "in")}
FIRST_HEAD = {"R1": "bottom", "R2": "bottom", "Rq": "top"}
EXITS = {"top": ("v1", "in"), "bottom": ("x1", "x2")}

# array geometry: rows from the bottom, A = C1 (common v1 on the top plates), B = C2 (common vss on the
# bottom plates, so v2 and its bit nodes reach the channel through a top-metal tab and a metal5 pad)
ROWS = "ABBAABBA"
GROUNDED = "B"
BANK_COLUMNS = 10
PLATE = DUMMY_SIDE + 1.2
COLUMN_GAP = 2.4
BUS_GAP = 4.2
MIXED_GAP = 2.0
SHIELD = 0.8
BANK_TRACK = 0.5
BANK_TRACK_PITCH = 2.0
BUS_PITCH = 3.0
PLATE_SPACE = 0.6
LANDING = 1.8
PAD = 1.0
TM1_SPACE = 1.64
TV1_ENCLOSURE = 0.42        # TopMetal1 round each TopVia1 (TV1.d)
TV1_M5_INSET = 0.12         # Metal5 round each TopVia1 of a tab, over TV1.c's 0.10
STRAP_HALF = 1.0

# sites of the bits; every other site of a bank's rows takes its fixed part
PLACEMENT = {
    "A": {
        "n0": [(3, 4)],
        "n1": [(3, 5), (4, 4)],
        "n2": [(3, 3), (4, 6), (3, 6), (4, 3)],
        "n3": [(3, 2), (4, 7), (4, 2), (3, 7), (3, 1), (4, 8), (4, 1), (3, 8)],
    },
    "B": {
        "n0": [(2, 4)],
        "n1": [(2, 5), (5, 4)],
        "n2": [(2, 3), (5, 6), (2, 6), (5, 3)],
        "n3": [(2, 2), (5, 7), (5, 2), (2, 7), (2, 1), (5, 8), (5, 1), (2, 8)],
    },
}
SWITCHED = {"A": "in", "B": "v2"}

RESISTOR = {"w": "%gu" % RES_WIDTH, "l": "%gu" % RES_LENGTH, "b": "0", "ps": "0.18u"}


def switch_params(bit):
    return mos_params(SWITCH_WIDTH[bit] / SWITCH_FINGERS[bit], SWITCH_LENGTH, SWITCH_FINGERS[bit])


def passive_devices():
    sides = sorted(set((FIXED_SIDE, DUMMY_SIDE) + BIT_SIDES))
    return [("rppd", RESISTOR)] + [("cmim", size_params(side, side)) for side in sides] + \
        [("nmos", switch_params(bit)) for bit in range(4)]


def ptap(cell, x0, y0, x1, y1):
    # substrate tie with its own metal1
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, M1, x0, y0, x1, y1)
    via_fill(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.08)


def draw_switch(library, bit, reach):
    # nmos with sources joined below, gates and drains on metal2 bars above
    cell = library.new_cell("switch%d" % bit)
    cell.add(gdstk.Reference(pcell(library, "nmos", switch_params(bit))))
    fingers = SWITCH_FINGERS[bit]
    height = SWITCH_WIDTH[bit] / fingers
    strips = [0.15 + 0.51 * i for i in range(fingers + 1)]
    right = strips[-1] + 0.15

    for i, x in enumerate(strips):
        if i % 2 == 0:
            box(cell, M1, x - 0.08, -0.9, x + 0.08, 0)
            box(cell, CONT, x - 0.08, height + 0.46, x + 0.08, height + 0.62)
            box(cell, M1, x - 0.13, height + 0.36, x + 0.13, height + 0.72)
            box(cell, VIA[(M1, M2)], x - 0.095, height + 0.445, x + 0.095, height + 0.635)
        else:
            box(cell, M1, x - 0.08, height, x + 0.08, height + 1.55)
            box(cell, M1, x - 0.13, height + 1.05, x + 0.13, height + 1.55)
            box(cell, VIA[(M1, M2)], x - 0.095, height + 1.205, x + 0.095, height + 1.395)
    for j in range(fingers):
        x = 0.34 + 0.51 * j
        box(cell, GATPOLY, x, height, x + 0.13, height + 0.72)
    box(cell, GATPOLY, 0.0, height + 0.36, right, height + 0.72)

    stack(cell, M1, M2, 0.07, -1.5, right - 0.07, -0.9)
    box(cell, M2, -3.0, height + 0.34, right, height + 0.74)
    box(cell, M2, 0.07, height + 1.05, reach, height + 1.55)
    box(cell, M2, 0.07, -1.5, reach, -0.9)
    stack(cell, M2, M3, reach - 0.6, height + 1.05, reach, height + 1.55)
    stack(cell, M2, M3, reach - 0.6, -1.5, reach, -0.9)
    stack(cell, M2, M3, -3.0, height + 0.34, -2.4, height + 0.74)
    ptap(cell, -2.3, -1.5, -1.3, height + 1.55)
    return cell, {"gate": height + 0.54, "drain": height + 1.3, "source": -1.2, "top": height + 1.55}


def top_plate(unit):
    boxes = [p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == (TM1, 0)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), \
        (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def site_nets():
    nets = {}
    for row, bank in enumerate(ROWS):
        for column in range(BANK_COLUMNS):
            nets[(row, column)] = SWITCHED[bank]
    for bank, groups in PLACEMENT.items():
        for net, sites in groups.items():
            for site in sites:
                if ROWS[site[0]] != bank or nets[site] != SWITCHED[bank]:
                    raise ValueError("site %s cannot take %s of bank %s" % (site, net, bank))
                nets[site] = net
    for bank in "AB":
        counts = [list(nets[(r, c)] for r in range(len(ROWS)) if ROWS[r] == bank
                       for c in range(BANK_COLUMNS)).count(net) for net in ("n0", "n1", "n2", "n3")]
        fixed = sum(1 for r in range(len(ROWS)) if ROWS[r] == bank
                    for c in range(BANK_COLUMNS) if nets[(r, c)] == SWITCHED[bank])
        if tuple(counts) != BIT_UNITS or fixed != FIXED_UNITS:
            raise ValueError("bank %s holds %s bits and %d fixed units" % (bank, counts, fixed))
    return nets


def channel_of(row):
    # the channel beside the row that no unit of the other bank touches
    if row == 0 or ROWS[row - 1] == ROWS[row]:
        return row - 1
    return row


def draw_banks(library):
    cell = library.new_cell("trim_banks")
    pins = {}
    nets = site_nets()
    rows = len(ROWS)
    order = ["switched", "n0", "n1", "n2", "n3"]

    # channel tracks
    used = {}
    for (row, column), net in nets.items():
        key = "switched" if net in SWITCHED.values() else net
        used.setdefault(channel_of(row), set()).add(key)
    slots = {k: [n for n in order if n in used.get(k, ())] for k in range(-1, rows)}
    counts = {k: max(len(slots[k]), len(slots[rows - 2 - k])) for k in slots}
    grounded = {channel_of(row) for row in range(rows) if ROWS[row] == GROUNDED}

    def margin(k):
        return PLATE_SPACE + (LANDING if k in grounded or rows - 2 - k in grounded else 0)

    # site corners
    xs = [0.0]
    for column in range(-1, BANK_COLUMNS):
        gap = BUS_GAP if column == BANK_COLUMNS - 1 else COLUMN_GAP
        xs.append(xs[-1] + PLATE + gap)
    ys = [0.0]
    for k in range(-1, rows):
        n = counts[k]
        width = 2 * margin(k) + n * BANK_TRACK + (n - 1) * (BANK_TRACK_PITCH - BANK_TRACK) if n else MIXED_GAP
        ys.append(ys[-1] + PLATE + width)
    x = {c: xs[c + 1] for c in range(-1, BANK_COLUMNS + 1)}
    y = {r: ys[r + 1] for r in range(-1, rows + 1)}

    def track_y(k, net):
        bottom = y[k] + PLATE + margin(k) + slots[k].index(net) * BANK_TRACK_PITCH
        return bottom, bottom + BANK_TRACK

    def tm1_band(row):
        middle = y[row] + PLATE / 2
        return middle - STRAP_HALF, middle + STRAP_HALF

    # units and dummies, each centred on its site
    ring = [(r, c) for r in range(-1, rows + 1) for c in range(-1, BANK_COLUMNS + 1)
            if r in (-1, rows) or c in (-1, BANK_COLUMNS)]
    origin = {}
    tm1 = {}
    for site in list(nets) + ring:
        net = nets.get(site)
        side = DUMMY_SIDE if net is None else FIXED_SIDE if net in SWITCHED.values() else BIT_SIDES[int(net[1])]
        unit = pcell(library, "cmim", size_params(side, side))
        r, c = site
        origin[site] = (snap(x[c] + PLATE / 2 - side / 2), snap(y[r] + PLATE / 2 - side / 2), side)
        cell.add(gdstk.Reference(unit, origin[site][:2]))
        (a, b), (d, e) = top_plate(unit)
        tm1[site] = (origin[site][0] + a, origin[site][1] + b, origin[site][0] + d, origin[site][1] + e)

    # tracks and stubs
    extent = {}
    for (row, column), net in sorted(nets.items()):
        bank = ROWS[row]
        key = "switched" if net == SWITCHED[bank] else net
        k = channel_of(row)
        bottom, top = track_y(k, key)
        below = k == row - 1
        stub = x[column] + PLATE / 2 + (-4.0 if below else 4.0)
        _, mim_y, side = origin[(row, column)]
        edge = mim_y - 0.6 if below else mim_y + side + 0.6
        inner = edge + (0.5 if below else -0.5)
        if bank == GROUNDED:
            outward = -1 if below else 1
            near, far = edge + outward * PLATE_SPACE, edge + outward * (PLATE_SPACE + PAD)
            centre = (near + far) / 2
            plate = mim_y + 1.0 if below else mim_y + side - 1.0
            box(cell, M5, stub - PAD / 2, near, stub + PAD / 2, far)
            box(cell, TM1, stub - 0.82, plate, stub + 0.82, centre + outward * 0.63)
            square(cell, VIA[(M5, TM1)], stub, centre, 0.42)
            edge, inner = far, near
        box(cell, M4, stub - 0.4, inner, stub + 0.4, bottom if below else top)
        via_fill(cell, VIA[(M4, M5)], stub - 0.4, edge, stub + 0.4, inner)
        via_fill(cell, VIA[(M4, M5)], stub - 0.4, bottom, stub + 0.4, top)
        span = extent.setdefault((bank, k, key), [stub - 0.4, stub + 0.4])
        span[0], span[1] = min(span[0], stub - 0.4), max(span[1], stub + 0.4)

    # common straps: top plates of C1, bottom plates of C2 out to the ring's dummies
    for row in range(rows):
        low, high = tm1_band(row)
        if ROWS[row] == GROUNDED:
            box(cell, M5, x[-1] + PLATE / 2, low, x[BANK_COLUMNS - 1] + PLATE / 2, high)
            continue
        for column in range(BANK_COLUMNS - 1):
            box(cell, TM1, tm1[(row, column)][2] - 1.0, low, tm1[(row, column + 1)][0] + 1.0, high)
    bus_left = max(tm1[(row, BANK_COLUMNS - 1)][2] for row in range(-1, rows + 1)) + TM1_SPACE
    bus_right = min(tm1[(row, BANK_COLUMNS)][0] for row in range(-1, rows + 1)) - TM1_SPACE
    for row in range(rows):
        if ROWS[row] == "A":
            low, high = tm1_band(row)
            box(cell, TM1, tm1[(row, BANK_COLUMNS - 1)][2] - 1.0, low, bus_right, high)

    # the vss ring on TopMetal1, open at the bottom for the v1 bus between the middle columns
    left, right = x[-1] - 1.7, x[BANK_COLUMNS] + PLATE + 1.7
    bottom, top = y[-1] - 1.7, y[rows] + PLATE + 1.7
    vss_ring = [(left, bottom, x[-1] + 3.0, top),
                (x[BANK_COLUMNS] + PLATE - 3.0, bottom, right, top),
                (left, y[rows] + PLATE - 3.0, right, top),
                (left, bottom, tm1[(-1, BANK_COLUMNS - 1)][2], y[-1] + 3.0),
                (tm1[(-1, BANK_COLUMNS)][0], bottom, right, y[-1] + 3.0)]
    for ring_box in vss_ring:
        box(cell, TM1, *ring_box)

    # ring dummies: tabs outward under the vss ring, with vias only where the ring covers
    # them by TV1_ENCLOSURE (the tabs beside the opening reach past the ring's ends)
    for r, c in ring:
        if r == -1:
            tab = (x[c], y[r] - 1.4, x[c] + PLATE, y[r])
        elif r == rows:
            tab = (x[c], y[r] + PLATE, x[c] + PLATE, y[r] + PLATE + 1.4)
        elif c == -1:
            tab = (x[c] - 1.4, y[r], x[c], y[r] + PLATE)
        else:
            tab = (x[c] + PLATE, y[r], x[c] + PLATE + 1.4, y[r] + PLATE)
        box(cell, M5, *tab)
        cover = max(vss_ring, key=lambda ring_box: overlap(tab, ring_box))
        via_fill(cell, VIA[(M5, TM1)],
                 max(tab[0] + TV1_M5_INSET, cover[0] + TV1_ENCLOSURE),
                 max(tab[1] + TV1_M5_INSET, cover[1] + TV1_ENCLOSURE),
                 min(tab[2] - TV1_M5_INSET, cover[2] - TV1_ENCLOSURE),
                 min(tab[3] - TV1_M5_INSET, cover[3] - TV1_ENCLOSURE), 0.42, 0.84, 0.0)

    # vss shields between rows of the two banks, tied at the ring
    for k in range(rows - 1):
        if not slots[k] and ROWS[k] != ROWS[k + 1]:
            middle = y[k] + PLATE + MIXED_GAP / 2
            low, high = middle - SHIELD / 2, middle + SHIELD / 2
            box(cell, M5, left, low, right, high)
            for x0 in (left + 0.3, right - 2.7):
                via_fill(cell, VIA[(M5, TM1)], x0, low, x0 + 2.4, high, 0.42, 0.84, 0.19)

    # buses beside the ring: B to the left, A to the right
    def bus_x(bank, key):
        j = order.index(key)
        if bank == "B":
            return left - 2.5 - BUS_PITCH * j, left - 1.5 - BUS_PITCH * j
        return right + 1.5 + BUS_PITCH * j, right + 2.5 + BUS_PITCH * j

    # switches beside the middle rows, sources and drains towards the buses, gates outwards
    reach = max(0.3 + 0.51 * f for f in SWITCH_FINGERS) + 3.0
    middle = y[rows // 2 - 1] + PLATE + (y[rows // 2] - y[rows // 2 - 1] - PLATE) / 2
    pad = {"B": bus_x("B", order[-1])[0] - 1.5, "A": bus_x("A", order[-1])[1] + 1.5}
    spans = {}
    gates = {}
    taps = {}
    switches = [draw_switch(library, bit, reach) for bit in range(4)]
    for bank in "AB":
        sign = -1 if bank == "A" else 1
        origin_x = pad[bank] - sign * reach
        for bit in range(4):
            switch, ports = switches[bit]
            origin_y = middle + SWITCH_PITCH * (bit - 2) + 1.5
            cell.add(gdstk.Reference(switch, (origin_x, origin_y), rotation=0 if bank == "B" else math.pi,
                                     x_reflection=bank == "A"))
            for terminal, key in (("drain", "n%d" % bit), ("source", "switched")):
                level = origin_y + ports[terminal]
                x0, x1 = bus_x(bank, key)
                box(cell, M3, pad[bank] - 0.6 * sign, level - 0.25, x1 if bank == "B" else x0, level + 0.25)
                via_fill(cell, VIA[(M3, M4)], x0, level - 0.25, x1, level + 0.25)
                spans.setdefault((bank, key), []).append(level)
            gates[(bank, bit)] = (origin_x - sign * 3.0, origin_y + ports["gate"])
        taps[bank] = (origin_x - sign * 2.3, origin_x - sign * 1.3, origin_y + ports["top"])

    # tracks to the buses
    for (bank, k, key), (x0, x1) in extent.items():
        low, high = track_y(k, key)
        b0, b1 = bus_x(bank, key)
        if bank == "B":
            box(cell, M5, b0, low, x1, high)
        else:
            box(cell, M5, x0, low, b1, high)
        via_fill(cell, VIA[(M4, M5)], b0, low, b1, high)
        spans.setdefault((bank, key), []).extend([low, high])

    # gate lines down to the trim lines along the bottom
    trim_y = [bottom - 2.0 - 1.3 * bit for bit in range(4)]
    edge_y = bottom - 9.0
    line_x = {}
    for (bank, bit), (gx, gy) in gates.items():
        if bank == "B":
            x0 = gx - 1.5 - 1.6 * bit
            line_x[(bank, bit)] = (x0 - 1.0, x0)
            box(cell, M3, x0 - 1.0, gy - 0.25, gx + 0.6, gy + 0.25)
        else:
            x0 = gx + 1.5 + 1.6 * bit
            line_x[(bank, bit)] = (x0, x0 + 1.0)
            box(cell, M3, gx - 0.6, gy - 0.25, x0 + 1.0, gy + 0.25)
        l0, l1 = line_x[(bank, bit)]
        box(cell, M4, l0, trim_y[bit] - 0.3, l1, gy + 0.25)
        via_fill(cell, VIA[(M3, M4)], l0, gy - 0.25, l1, gy + 0.25)
        via_fill(cell, VIA[(M3, M4)], l0, trim_y[bit] - 0.3, l1, trim_y[bit] + 0.3)
    west = min(v[0] for v in line_x.values()) - 1.0
    east = max(v[1] for v in line_x.values()) + 1.5
    for bit in range(4):
        box(cell, M3, west, trim_y[bit] - 0.3, line_x[("A", bit)][1], trim_y[bit] + 0.3)
        pins["t%d" % bit] = port(cell, "t%d" % bit, M3, west, trim_y[bit] - 0.3, west + 1.0, trim_y[bit] + 0.3)

    # buses
    for bank in "AB":
        for key in order:
            x0, x1 = bus_x(bank, key)
            levels = spans[(bank, key)]
            low = min(levels) - 0.3
            if bank == "A" and key == "switched":
                low = edge_y
                stack(cell, M3, M4, x0, edge_y, x1, edge_y + 1.5)
                pins["in"] = port(cell, "in", M3, x0, edge_y, x1, edge_y + 1.5)
            if bank == "B" and key == "switched":
                low = edge_y
                pins["v2"] = port(cell, "v2", M4, x0, edge_y, x1, edge_y + 1.0)
            box(cell, M4, x0, low, x1, max(levels) + 0.3)

    # v1 down to the south edge
    box(cell, TM1, bus_left, edge_y, bus_right, y[rows - 1] + PLATE)
    pins["v1"] = port(cell, "v1", TM1, bus_left, edge_y, bus_right, edge_y + 3.0)

    # vss rail, taps and the dummy ring's tie
    stack(cell, M1, M2, west, edge_y, east + 3.0, edge_y + 2.0)
    pins["vss"] = port(cell, "vss", M2, west, edge_y, west + 3.0, edge_y + 2.0)
    for t0, t1, tap_top in taps.values():
        box(cell, M1, t0, edge_y + 1.0, t1, tap_top)
    box(cell, TM1, right - 3.0, bottom, east + 3.0, bottom + 3.0)
    stack(cell, M2, TM1, east, edge_y, east + 3.0, bottom + 3.0)

    return cell, pins


def head_nets():
    heads = []
    seen = {name: 0 for name in CHAINS}
    for kind in RES_ROW:
        if kind == "dummy":
            heads.append({"top": "vss", "bottom": "vss"})
            continue
        j = seen[kind]
        seen[kind] += 1
        first = FIRST_HEAD[kind] if j % 2 == 0 else ("top" if FIRST_HEAD[kind] == "bottom" else "bottom")
        second = "top" if first == "bottom" else "bottom"
        heads.append({first: CHAINS[kind][j], second: CHAINS[kind][j + 1]})
    for name, nodes in CHAINS.items():
        if seen[name] != len(nodes) - 1:
            raise ValueError("%s has %d units in the row" % (name, seen[name]))
    return heads


def draw_resistors(library):
    cell = library.new_cell("resistors")
    pins = {}
    unit = pcell(library, "rppd", RESISTOR)
    heads = head_nets()
    count = len(RES_ROW)
    west, east = -1.6, (count - 1) * RES_PITCH + RES_WIDTH + 1.6
    head_y = {"top": (RES_LENGTH + 0.13, RES_LENGTH + 0.43), "bottom": (-0.43, -0.13)}
    for i in range(count):
        cell.add(gdstk.Reference(unit, (i * RES_PITCH, 0)))

    # links: neighbours on metal1 at the heads, others on metal2 tracks
    edges = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        level = head_y[side][1] + 1.0 if side == "top" else head_y[side][0] - 1.0
        groups = {}
        for i, head in enumerate(heads):
            if head[side] != "vss":
                groups.setdefault(head[side], []).append(i)
        for net, strips in sorted(groups.items(), key=lambda item: item[1][0]):
            runs = [[strips[0]]]
            for i in strips[1:]:
                if i == runs[-1][-1] + 1:
                    runs[-1].append(i)
                else:
                    runs.append([i])
            for run in runs:
                if len(run) > 1:
                    box(cell, M1, run[0] * RES_PITCH + 0.02, head_y[side][0], run[-1] * RES_PITCH + 3.98, head_y[side][1])
            if len(runs) > 1:
                for run in runs:
                    x = run[0] * RES_PITCH + RES_WIDTH / 2
                    box(cell, M1, x - 0.2, head_y[side][0], x + 0.2, level + sign * 0.25)
                    box(cell, VIA[(M1, M2)], x - 0.095, level - 0.095, x + 0.095, level + 0.095)
                x0 = runs[0][0] * RES_PITCH + RES_WIDTH / 2 - 0.25
                x1 = runs[-1][0] * RES_PITCH + RES_WIDTH / 2 + 0.25
                box(cell, M2, x0, level - 0.25, x1, level + 0.25)
                level += sign * 1.0
        edges[side] = level + sign * 0.5

    # ports
    top, bottom = edges["top"] + 1.0, edges["bottom"] - 5.0
    for side in ("top", "bottom"):
        for net in EXITS[side]:
            i = min(i for i, head in enumerate(heads) if head[side] == net)
            x = i * RES_PITCH + RES_WIDTH / 2
            if side == "top":
                box(cell, M1, x - 0.2, head_y[side][0], x + 0.2, top)
                stack(cell, M1, M3, x - 0.5, top - 1.0, x + 0.5, top)
                pins[net] = port(cell, net, M3, x - 0.5, top - 1.0, x + 0.5, top)
            else:
                box(cell, M1, x - 0.2, edges["bottom"], x + 0.2, head_y[side][1])
                stack(cell, M1, M3, x - 0.5, edges["bottom"] - 1.0, x + 0.5, edges["bottom"])
                box(cell, M3, x - 0.5, bottom, x + 0.5, edges["bottom"])
                pins[net] = port(cell, net, M3, x - 0.5, bottom, x + 0.5, bottom + 1.0)

    # dummies and the vss rail with its substrate tie
    rail = (bottom, bottom + 2.0)
    for i, outside in ((0, west), (count - 1, east)):
        if heads[i] != {"top": "vss", "bottom": "vss"}:
            continue
        box(cell, M1, outside, rail[0], outside + (0.6 if i == 0 else -0.6), head_y["top"][1])
        for side in ("top", "bottom"):
            box(cell, M1, outside, head_y[side][0], i * RES_PITCH + RES_WIDTH / 2, head_y[side][1])
    stack(cell, M1, M2, west, rail[0], east, rail[1])
    ptap(cell, west + 0.3, rail[0] + 0.3, east - 0.3, rail[1] - 0.3)
    pins["vss"] = port(cell, "vss", M2, east - 3.0, rail[0], east, rail[1])
    return cell, pins


def draw_passives(library):
    top = library.new_cell("passives")
    banks, bank_pins = draw_banks(library)
    resistors, resistor_pins = draw_resistors(library)
    top.add(gdstk.Reference(banks))

    # resistor row below the banks, its v1 under the banks' v1
    south = banks.bounding_box()[0][1]
    res_box = resistors.bounding_box()
    dx = bank_pins["v1"][0] - resistor_pins["v1"][0]
    dy = south - 6.0 - res_box[1][1]
    top.add(gdstk.Reference(resistors, (dx, dy)))
    placed = {name: (round(x + dx, 3), round(y + dy, 3), layer) for name, (x, y, layer) in resistor_pins.items()}

    # joins: v1 and in on metal3, vss on metal2
    vx, _, _ = bank_pins["v1"]
    rx, ry, _ = placed["v1"]
    stack(top, M3, TM1, vx - 1.5, south - 4.0, vx + 1.5, south + 1.0)
    box(top, M3, rx - 0.5, ry, rx + 0.5, south - 4.0)
    ix, iy, _ = bank_pins["in"]
    rx, ry, _ = placed["in"]
    middle = south - 3.0
    box(top, M3, ix - 0.5, middle - 0.5, ix + 0.5, iy)
    box(top, M3, min(ix, rx) - 0.5, middle - 0.5, max(ix, rx) + 0.5, middle + 0.5)
    box(top, M3, rx - 0.5, ry, rx + 0.5, middle + 0.5)
    sx, sy, _ = placed["vss"]
    east = res_box[1][0] + dx
    box(top, M2, east, sy - 1.0, east + 2.0, south + 1.0)
    box(top, M2, sx - 1.5, sy - 1.0, east + 2.0, sy + 1.0)

    # every port of both blocks labelled here
    pins = {}
    for source in (bank_pins, placed):
        for name, (x, y, layer) in source.items():
            half = 1.0 if layer == TM1 else 0.25
            pin(top, name, layer, x - half, y - half, x + half, y + half)
            pins.setdefault(name, (x, y, layer))
    return top, pins, south


def check_circuits(root):
    # the constants above against the circuits as they stand
    caps, switches, resistors, banks = {}, {}, set(), {}
    for name in ("trim_bank", "trim_bank_grounded", "integrator_lossy", "integrator"):
        for line in open(os.path.join(root, "circuits", name + ".spice")):
            words = line.split("$")[0].split()
            params = dict(word.split("=") for word in words if "=" in word)
            if "cap_cmim" in words:
                plates = tuple(words[1:3]) if name == "trim_bank" else tuple(words[2:0:-1])
                if plates[0] != "common":
                    raise SystemExit("%s has %s with common on the wrong plate" % (name, words[0]))
                caps.setdefault(name, {}).setdefault(plates[1], []).append((params["w"], params["l"]))
            elif "sg13_lv_nmos" in words:
                switches[(name, words[1])] = (params["w"], params["l"], params["ng"])
            elif "rppd" in words:
                resistors.add((words[1], words[2], params["w"], params["l"]))
            elif words and words[-1].startswith("trim_bank"):
                banks[words[0]] = words[-1]
    if banks != {"XC1": "trim_bank", "XC2": "trim_bank_grounded"}:
        raise SystemExit("the banks are drawn as C1 in trim_bank and C2 in trim_bank_grounded, not %s" % banks)
    wanted = {"switched": [("%gu" % FIXED_SIDE,) * 2] * FIXED_UNITS}
    for bit in range(4):
        wanted["n%d" % bit] = [("%gu" % BIT_SIDES[bit],) * 2] * BIT_UNITS[bit]
        for name in ("trim_bank", "trim_bank_grounded"):
            found = switches.get((name, "n%d" % bit))
            if found != ("%gu" % SWITCH_WIDTH[bit], "%gu" % SWITCH_LENGTH, str(SWITCH_FINGERS[bit])):
                raise SystemExit("switch of n%d in %s differs from the circuit: %s" % (bit, name, found))
    if caps != {"trim_bank": wanted, "trim_bank_grounded": wanted}:
        raise SystemExit("trim bank units differ from the circuit")
    chains = {(a, b, "%gu" % RES_WIDTH, "%gu" % RES_LENGTH) for nodes in CHAINS.values() for a, b in zip(nodes, nodes[1:])}
    if resistors != chains:
        raise SystemExit("resistor units differ from the circuit: %s" % sorted(resistors ^ chains))


# filter core

# floorplan: the conveyors side by side under the passives, tops aligned, ccii_pos on the left
LEFT = 2.0
GAP = 3.0

# routing channel between the conveyors' top pins and the resistor row, tracks from the bottom;
# the empty slot keeps the bias lines a track further from v2
SLOTS = ("vbn", "vbpc", None, "v2", "x2", "x1", "v1")
CHANNEL = tuple(net for net in SLOTS if net)
TRACK = 1.0
TRACK_PITCH = 2.5
RISER = 0.6
CHANNEL_MARGIN = 2.0

POS_NETS = {"y": "v2", "x": "x1", "z": "v1", "vbn": "vbn", "vbpc": "vbpc"}
NEG_NETS = {"y": "v1", "x": "x2", "z": "v2", "vbn": "vbn", "vbpc": "vbpc"}
BIAS = ("vbn", "vbpc")

VSS_STRAPS = (10.0, 45.0, 120.0)
VDD_STRAPS = (0.5, 41.6, 82.8)
STRAP = 3.0


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def landing(cell, x, y):
    # metal3 onto a metal4 track
    stack(cell, M3, M4, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)


def draw_filter_core(library):
    check_circuits(ROOT)

    # every kit device in one klayout run, because each run takes seconds to start
    make_pcells(pos_devices() + neg_devices() + passive_devices())
    core = library.new_cell("filter_core")
    pos, pos_pins = draw_ccii_pos(library)
    neg, neg_pins = draw_ccii_neg(library)
    block, passive_pins, bank_south = draw_passives(library)

    # placement
    _, _, pos_width, pos_height = size(pos)
    _, _, neg_width, neg_height = size(neg)
    west, south, east, _ = size(block)
    passive_x = LEFT - west
    right = passive_x + east
    neg_x = right - neg_width
    pos_x = neg_x - GAP - pos_width
    pos_y = neg_height - pos_height
    channel = neg_height
    track_y = {net: channel + CHANNEL_MARGIN + TRACK_PITCH * index for index, net in enumerate(SLOTS) if net}
    passive_y = track_y[CHANNEL[-1]] + TRACK / 2 + 1.5 - south
    core.add(gdstk.Reference(pos, (pos_x, pos_y)))
    core.add(gdstk.Reference(neg, (neg_x, 0)))
    core.add(gdstk.Reference(block, (passive_x, passive_y)))
    placed = {name: (x + passive_x, y + passive_y) for name, (x, y, _) in passive_pins.items()}

    # conveyor pins up to their tracks
    reach = {net: [] for net in CHANNEL}
    for pins, nets, x_offset in ((pos_pins, POS_NETS, pos_x), (neg_pins, NEG_NETS, neg_x)):
        for name, net in nets.items():
            x = pins[name] + x_offset
            box(core, M3, x - RISER / 2, channel - 1.0, x + RISER / 2, track_y[net])
            landing(core, x, track_y[net])
            reach[net].append(x)

    # resistor ends x1 and x2 down to theirs
    for net in ("x1", "x2"):
        x, y = placed[net]
        box(core, M3, x - 0.5, track_y[net], x + 0.5, y + 0.5)
        landing(core, x, track_y[net])
        reach[net].append(x)

    # v1 drops on metal4 from the strap under the banks, over the resistor row
    x, _ = placed["v1"]
    box(core, M4, x - 0.5, track_y["v1"] - TRACK / 2, x + 0.5, passive_y + bank_south - 3.0)
    reach["v1"].append(x)

    # v2 drops on metal4 from its bus beside the banks, west of the conveyors' tracks
    x, _ = placed["v2"]
    box(core, M4, x - 0.5, track_y["v2"] - TRACK / 2, x + 0.5, passive_y + bank_south + 1.0)
    reach["v2"].append(x)

    # tracks, the bias nets out to the west edge
    for net in CHANNEL:
        xs = reach[net] + ([0.5] if net in BIAS else [])
        box(core, M4, min(xs) - TRACK / 2, track_y[net] - TRACK / 2, max(xs) + TRACK / 2, track_y[net] + TRACK / 2)

    # vss: conveyor rails joined, strapped up to the banks' rail
    rail_low = channel - 2.0
    for layer in (M1, M2):
        box(core, layer, pos_x, rail_low, right, channel)
    bank_rail = passive_y + passive_pins["vss"][1] - 1.0
    for offset in VSS_STRAPS:
        box(core, M2, pos_x + offset, rail_low, pos_x + offset + STRAP, bank_rail + 2.0)

    # vdd: one rail along the bottom, ccii_pos strapped down to it
    for layer in (M1, M2):
        box(core, layer, pos_x, 0, right, 2.0)
        for offset in VDD_STRAPS:
            box(core, layer, pos_x + offset, 0, pos_x + offset + STRAP, pos_y + 2.0)
    via_fill(core, VIA[(M1, M2)], pos_x, 0, neg_x, 2.0)

    # ports
    for name in ("in", "t3", "t2", "t1", "t0"):
        x, y = placed[name]
        port(core, name, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    x, _ = placed["v2"]
    port(core, "v2", M4, x - 0.5, track_y["v2"] - TRACK / 2, x + 0.5, track_y["v2"] + TRACK / 2)
    for name in BIAS:
        y = track_y[name]
        port(core, name, M4, 0, y - TRACK / 2, TRACK, y + TRACK / 2)
    port(core, "vdd", M2, pos_x, 0, pos_x + 10.0, 2.0)
    port(core, "vss", M2, neg_x - GAP, rail_low, neg_x, channel)
    return core


def main(arguments):
    if len(arguments) != 1:
        print("usage: filter_core.py LAYOUT.gds", file=sys.stderr)
        return 2
    library = gdstk.Library("filter_core", unit=1e-6, precision=1e-9)
    core = draw_filter_core(library)
    target = os.path.abspath(arguments[0])
    os.makedirs(os.path.dirname(target), exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = core.bounding_box()
    print("filter_core: %.2f um by %.2f um, %.0f um2" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
