import json
import os
import subprocess
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
PCELL_DIR = os.path.join(BUILD, "pcells")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = 2
LABEL = 25

# kit pcell geometry (contact column 0.16 um, 0.11 um to poly, 0.07 um activ overlap)
SD_OFFSET = 0.15
GATE_OFFSET = 0.34
PITCH_EXTRA = 0.38
EDGE_EXTRA = 0.30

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


# pcells

def number(value):
    return f"{value:g}"


# the same name in every block for the same kit device
def pcell_name(kind, params):
    return kind + "_" + "_".join(f"{key}{str(value).rstrip('u')}" for key, value in params.items())


def make_pcells(requests):
    os.makedirs(PCELL_DIR, exist_ok=True)
    missing = []
    for kind, params in requests:
        name = pcell_name(kind, params)
        path = os.path.join(PCELL_DIR, name + ".gds")
        if not os.path.exists(path) and name not in [entry[0] for entry in missing]:
            missing.append([name, kind, {key: str(value) for key, value in params.items()}, path])
    if not missing:
        return
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write("REQUESTS = " + json.dumps(missing) + "\n" + PCELL_SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    subprocess.run(["klayout", "-zz", "-r", script.name], check=True, env=environment)
    os.unlink(script.name)
    for entry in missing:
        if not os.path.exists(entry[3]):
            raise RuntimeError(f"klayout wrote no {entry[3]}")


def pcell(library, kind, params):
    name = pcell_name(kind, params)
    for cell in library.cells:
        if cell.name == name:
            return cell
    make_pcells([(kind, params)])
    source = gdstk.read_gds(os.path.join(PCELL_DIR, name + ".gds"))
    cell = [item for item in source.cells if item.name == name][0]

    # pcell texts would name nets in the extraction
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


def mos_params(finger, length, fingers):
    return {"w": number(finger * fingers) + "u", "l": number(length) + "u", "ng": fingers}


def tap_params(width, height):
    return {"w": number(width) + "u", "l": number(height) + "u"}


# shapes

def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))


def via1(cell, x, y, pad=True):
    if pad:
        box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via2(cell, x, y):
    box(cell, METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def track(cell, y, strips, through=()):
    xs = list(strips) + list(through)
    box(cell, METAL2, min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
    for x in strips:
        via1(cell, x, y)


def trunk(cell, x, y0, y1, taps=()):
    box(cell, METAL3, x - 0.19, y0 - 0.19, x + 0.19, y1 + 0.19)
    for y in taps:
        via2(cell, x, y)


def pin(cell, name, layer, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=LABEL))


# devices

def mos(cell, library, kind, finger, length, fingers, x, y):
    device = pcell(library, kind, mos_params(finger, length, fingers))
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))
    pitch = length + PITCH_EXTRA
    return {
        "x": x, "y": y, "top": y + finger, "length": length,
        "right": x + fingers * pitch + EDGE_EXTRA,
        "sd": [x + SD_OFFSET + index * pitch for index in range(fingers + 1)],
        "gate": [x + GATE_OFFSET + length / 2 + index * pitch for index in range(fingers)],
    }


def width(length, fingers):
    return fingers * (length + PITCH_EXTRA) + EDGE_EXTRA


def tap(cell, library, kind, x, y, tap_width, tap_height):
    device = pcell(library, kind, tap_params(tap_width, tap_height))
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def edge_of(row, side):
    return (row["top"], 1) if side == "top" else (row["y"], -1)


# A shared bar fills the 1.0 um gap between two rows. A dummy's gate tie needs 1.2 um
# between its row and the tap, so that the tie's poly keeps clear of the tap's activ.
def gate_bar(cell, rows, side):
    edge, sign = edge_of(rows[0], side)
    half = rows[0]["length"] / 2
    gates = [gate for row in rows for gate in row["gate"]]
    x0, x1 = min(gates) - half - 0.1, max(gates) + half + 0.1
    box(cell, POLY, x0, edge + sign * 0.10, x1, edge + sign * 0.90)
    for gate in gates:
        box(cell, CONT, gate - 0.08, edge + sign * 0.42, gate + 0.08, edge + sign * 0.58)
    box(cell, METAL1, x0, edge + sign * 0.37, x1, edge + sign * 0.63)
    return edge + sign * 0.5


def to_bar(cell, row, strips, side):
    edge, sign = edge_of(row, side)
    for x in strips:
        box(cell, METAL1, x - 0.08, edge, x + 0.08, edge + sign * 0.5)


def to_rail(cell, row, strips, side, rail_y):
    edge, _ = edge_of(row, side)
    for x in strips:
        box(cell, METAL1, x - 0.08, edge, x + 0.08, rail_y)


def tie_dummy(cell, dummy, side, rail_y):
    edge, sign = edge_of(dummy, side)
    gate = dummy["gate"][0]
    half = max(dummy["length"], 0.30) / 2
    box(cell, POLY, gate - half, edge + sign * 0.10, gate + half, edge + sign * 0.90)
    box(cell, CONT, gate - 0.08, edge + sign * 0.42, gate + 0.08, edge + sign * 0.58)
    box(cell, METAL1, dummy["sd"][0] - 0.08, edge + sign * 0.37, dummy["sd"][-1] + 0.08, rail_y)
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

PCELLS_POS = [
    ("nmos", mos_params(*PAIR, 8)), ("nmos", mos_params(*PAIR, 2)), ("nmos", mos_params(*PAIR, 1)),
    ("nmos", mos_params(*SINK, 32)), ("nmos", mos_params(*SINK, 1)),
    ("nmos", mos_params(*RETURN, 8)), ("nmos", mos_params(*RETURN, 1)),
    ("nmos", mos_params(*START, 2)),
    ("pmos", mos_params(*MIRROR, 36)), ("pmos", mos_params(*MIRROR, 1)),
    ("pmos", mos_params(*MIRROR, 32)), ("pmos", mos_params(*MIRROR, 4)),
    ("ptap1", tap_params(POS_WIDTH - 0.6, 1.0)), ("ptap1", tap_params(1.0, 18.2)),
    ("ptap1", tap_params(30.3, 1.0)), ("ntap1", tap_params(26.96, 1.0)),
    ("ntap1", tap_params(width(MIRROR[1], 32), 1.0)), ("ntap1", tap_params(width(MIRROR[1], 4), 1.0)),
]


def draw_ccii_pos(library):
    make_pcells(PCELLS_POS)
    cell = gdstk.Cell("ccii_pos")
    library.add(cell)
    right_edge = POS_WIDTH

    # rails and substrate ties
    top_rail = POS_HEIGHT - RAIL
    for layer in (METAL1, METAL2):
        box(cell, layer, 0, 0, right_edge, RAIL)
        box(cell, layer, 0, top_rail, right_edge, POS_HEIGHT)
    x = 0.5
    while x < right_edge - 0.4:
        via1(cell, x, RAIL / 2, pad=False)
        via1(cell, x, top_rail + RAIL / 2, pad=False)
        x += 0.8
    pin(cell, "vdd", METAL2, 0, 0, right_edge, RAIL)
    pin(cell, "vss", METAL2, 0, top_rail, right_edge, POS_HEIGHT)

    ptap_low, ptap_mid, ptap_top = 27.1, 47.5, 67.9
    for y in (ptap_low, ptap_mid, ptap_top):
        tap(cell, library, "ptap1", 0.3, y, POS_WIDTH - 0.6, 1.0)
    for x in (0.3, 47.8, POS_WIDTH - 1.3):
        tap(cell, library, "ptap1", x, ptap_low + 1.6, 1.0, 18.2)
        box(cell, METAL1, x + 0.16, ptap_low + 0.5, x + 0.84, ptap_mid + 0.5)
    for x in (0.3, POS_WIDTH - 1.3):
        tap(cell, library, "ptap1", x, ptap_mid + 1.6, 1.0, 18.2)
        box(cell, METAL1, x + 0.16, ptap_mid + 0.5, x + 0.84, ptap_top + 0.5)
    rail_low, rail_mid, rail_top = ptap_low + 0.5, ptap_mid + 0.5, ptap_top - 0.3

    # sinks XI1 and XI2 on vbn, two rows under the vss rail
    sink_upper, sink_dummies_upper = matched_row(cell, library, "nmos", *SINK, 32, 1.9, 58.7)
    sink_lower, sink_dummies_lower = matched_row(cell, library, "nmos", *SINK, 32, 1.9, 49.7)
    vbn_y = gate_bar(cell, [sink_lower], "top")
    to_rail(cell, sink_upper, sources(sink_upper), "top", rail_top)
    to_rail(cell, sink_lower, sources(sink_lower), "bottom", rail_mid)
    for dummy in sink_dummies_upper:
        tie_dummy(cell, dummy, "top", rail_top)
    for dummy in sink_dummies_lower:
        tie_dummy(cell, dummy, "bottom", rail_mid)
    sink_tracks = {"x": [60.2, 51.2], "z": [62.7, 53.7]}
    for row, pattern, index in ((sink_upper, SINK_ROWS[0], 0), (sink_lower, SINK_ROWS[1], 1)):
        track(cell, sink_tracks["x"][index], drains(row, pattern, "A"))
        track(cell, sink_tracks["z"][index], drains(row, pattern, "B"))

    # y return XT7 and XT8, two rows left in the middle band
    return_upper, return_dummies_upper = matched_row(cell, library, "nmos", *RETURN, 8, 1.9, 38.3)
    return_lower, return_dummies_lower = matched_row(cell, library, "nmos", *RETURN, 8, 1.9, 29.3)
    d7_y = gate_bar(cell, [return_lower], "top")
    to_rail(cell, return_upper, sources(return_upper), "top", rail_mid)
    to_rail(cell, return_lower, sources(return_lower), "bottom", rail_low)
    for dummy in return_dummies_upper:
        tie_dummy(cell, dummy, "top", rail_mid)
    for dummy in return_dummies_lower:
        tie_dummy(cell, dummy, "bottom", rail_low)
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
    box(cell, METAL1, 48.4, ptap_pair + 0.2, 49.7, ptap_pair + 0.8)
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
    box(cell, METAL1, mirror_x + 26.46, RAIL / 2, mirror_x + 26.96, ntap_top + 0.5)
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
    via1(cell, vbpc_x, vbpc_y, pad=False)
    track(cell, vbpc_y, [], [vbpc_x, t5c["gate"][2]])
    via1(cell, t5c["gate"][2], vbpc_y, pad=False)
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
    via1(cell, d4_x, d4_y, pad=False)
    trunk(cell, d4_x, d4_y, pair_tracks["d4"][0], [d4_y, start_track] + list(pair_tracks["d4"]))
    via1(cell, g_x, g_y, pad=False)
    trunk(cell, g_x, lower_tracks["3"], g_y, [lower_tracks["3"], upper_tracks["3"], g_y])
    via1(cell, d7_x, d7_y, pad=False)
    trunk(cell, d7_x, d7_low, d7_y, [d7_low, d7_y])
    via1(cell, vbn_x, vbn_y, pad=False)
    via1(cell, vbn_x, start_bar, pad=False)
    trunk(cell, vbn_x, start_bar, POS_HEIGHT - 0.19, [start_bar, vbn_y])
    trunk(cell, x_x, pair_tracks["x"][1], POS_HEIGHT - 0.19, list(pair_tracks["x"]) + sink_tracks["x"])
    trunk(cell, y_x, pair_tracks["y"][1], POS_HEIGHT - 0.19, list(pair_tracks["y"]) + [y_channel])
    trunk(cell, z_x, z_low, POS_HEIGHT - 0.19, [z_low] + sink_tracks["z"])
    trunk(cell, vbpc_x, vbpc_y, POS_HEIGHT - 0.19, [vbpc_y])
    vbp_x = 80.0
    trunk(cell, vbp_x, top_rail + 0.19, POS_HEIGHT - 0.19)

    # ports
    pins = {}
    for name, x in (("y", y_x), ("x", x_x), ("z", z_x), ("vbn", vbn_x), ("vbp", vbp_x), ("vbpc", vbpc_x)):
        pin(cell, name, METAL3, x - 0.19, top_rail + 0.6, x + 0.19, POS_HEIGHT)
        pins[name] = (x, top_rail + 1.3, "Metal3")
    pins["vdd"] = (right_edge / 2, RAIL / 2, "Metal2")
    pins["vss"] = (right_edge / 2, top_rail + RAIL / 2, "Metal2")
    return cell, pins


PNG_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 1300)
"""


def write_png(gds, png):
    lyp = os.path.join(KLAYOUT_PATH, "tech", "sg13g2.lyp")
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(f"GDS = {gds!r}\nPNG = {png!r}\nLYP = {lyp!r}\n" + PNG_SCRIPT)
    subprocess.run(["klayout", "-zz", "-r", script.name], check=True)
    os.unlink(script.name)


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw_ccii_pos(library)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"ccii_pos: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    library.write_gds(os.path.join(BUILD, "ccii_pos.gds"))
    write_png(os.path.join(BUILD, "ccii_pos.gds"), os.path.join(BUILD, "ccii_pos.png"))
