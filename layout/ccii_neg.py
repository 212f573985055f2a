import os
import subprocess
import tempfile
from types import SimpleNamespace

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
PCELL_DIR = os.path.join(BUILD, "pcells")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")

GATPOLY = 5
CONT = 6
METAL1 = 8
VIA1 = 19
METAL2 = 10
VIA2 = 29
METAL3 = 30
NWELL = 31
PIN = 2

# finger geometry of the kit's mos pcells
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
GATE_OFFSET = 0.34
# finger pitch is this plus the gate length
PITCH_BASE = 0.22 + STRIP_WIDTH
DEVICE_MARGIN = 0.30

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


# pcells

def device_name(kind, width, length, fingers):
    return "%s_w%g_l%g_ng%d" % (kind, width, length, fingers)


def tap_name(kind, length, height):
    return "%s_w%g_l%g" % (kind, length, height)


def generate_pcells(specs):
    missing = [spec for spec in specs if not os.path.exists(os.path.join(PCELL_DIR, spec[0] + ".gds"))]
    if not missing:
        return
    os.makedirs(PCELL_DIR, exist_ok=True)
    lines = ["import pya"]
    for name, device, params in missing:
        lines += [
            "layout = pya.Layout()",
            "layout.dbu = 0.001",
            "layout.technology_name = 'sg13g2'",
            "cell = layout.create_cell(%r, 'SG13_dev', %r)" % (device, params),
            "top = layout.create_cell(%r)" % name,
            "top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))",
            "top.flatten(True)",
            "layout.write(%r)" % os.path.join(PCELL_DIR, name + ".gds"),
        ]
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write("\n".join(lines) + "\n")
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    try:
        subprocess.run(["klayout", "-zz", "-r", script.name], check=True, env=environment)
    finally:
        os.unlink(script.name)
    for name, _, _ in missing:
        if not os.path.exists(os.path.join(PCELL_DIR, name + ".gds")):
            raise RuntimeError("pcell %s was not written" % name)


def load_pcell(library, name):
    for cell in library.cells:
        if cell.name == name:
            return cell
    source = gdstk.read_gds(os.path.join(PCELL_DIR, name + ".gds"))
    cell = [c for c in source.top_level() if c.name == name][0]
    # kit text would become stray net names in extraction
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


# geometry

def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer, datatype=datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL1, x, y, 0.31)
    square(cell, METAL2, x, y, 0.31)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)
    square(cell, METAL2, x, y, 0.6)
    square(cell, METAL3, x, y, 0.6)


def poly_contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)


# devices in rows

def make_row(y, finger_width, rail=None, tap=None, buses=None, rail_drop=RAIL_GAP):
    row = SimpleNamespace(y=y, width=finger_width, rail=rail, tap=tap)
    row.buses = {net: y + offset for net, offset in (buses or {}).items()}
    row.rail_top = y - rail_drop
    row.tap_top = row.rail_top - TAP_GAP
    row.tap_bottom = row.tap_top - (NTAP_HEIGHT if tap == "ntap1" else PTAP_HEIGHT)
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
    name = device_name(kind, finger_width * fingers, length, fingers)
    cell.add(gdstk.Reference(load_pcell(library, name), (x, row.y)))
    pitch = PITCH_BASE + length
    top = row.y + finger_width
    uses_rail = False

    for index, net in enumerate(strips):
        center = x + STRIP_OFFSET + STRIP_WIDTH / 2 + index * pitch
        if net == rail:
            box(cell, METAL1, center - STRIP_WIDTH / 2, row.rail_top, center + STRIP_WIDTH / 2, row.y)
            uses_rail = True
            continue
        level = row.buses[net]
        if level < row.y:
            box(cell, METAL1, center - STRIP_WIDTH / 2, level - 0.155, center + STRIP_WIDTH / 2, row.y)
        else:
            assert level + 0.155 <= top, (net, level, top)
        via1(cell, center, level)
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
            poly_contact(cell, center, row.rail_top - BAR_HEIGHT / 2)
            uses_rail = True
            continue
        box(cell, GATPOLY, left, top, right, row.bar)
        poly_contact(cell, center, gate_bus_y(row))
        row.gate_points.setdefault(net, []).append(center)
        bar += [left, right]
    if bar:
        box(cell, GATPOLY, min(bar) - 0.1, row.bar, max(bar) + 0.1, row.bar + BAR_HEIGHT)

    end = x + fingers * pitch + DEVICE_MARGIN
    if uses_rail:
        row.rail_spans.setdefault(rail, []).append((x, end))
        if row.tap:
            length_tap = round(end - x - 0.4, 1)
            height = NTAP_HEIGHT if row.tap == "ntap1" else PTAP_HEIGHT
            tap = load_pcell(library, tap_name(row.tap, length_tap, height))
            cell.add(gdstk.Reference(tap, (x + 0.2, row.tap_bottom)))
    return end


def finish_row(cell, row, reach=()):
    for net, points in row.bus_points.items():
        level = row.buses[net]
        box(cell, METAL2, min(points) - BUS_WIDTH / 2, level - BUS_WIDTH / 2,
            max(points) + BUS_WIDTH / 2, level + BUS_WIDTH / 2)
    for net, points in row.gate_points.items():
        box(cell, METAL1, min(points) - 0.2, row.bar, max(points) + 0.2, row.bar + BAR_HEIGHT)
    spans = [span for spans in row.rail_spans.values() for span in spans] + list(reach)
    for left, right in spans:
        box(cell, METAL1, left, row.rail_bottom, right, row.rail_top)


def column(cell, net, x, rows, top=None):
    levels = []
    for row in rows:
        found = False
        if net in row.buses:
            levels.append(row.buses[net])
            row.bus_points.setdefault(net, []).append(x)
            via2(cell, x, row.buses[net])
            found = True
        if net in row.gate_points:
            levels.append(gate_bus_y(row))
            row.gate_points[net].append(x)
            via1(cell, x, gate_bus_y(row))
            via2(cell, x, gate_bus_y(row))
            found = True
        if net in row.rail_spans:
            levels.append(rail_y(row))
            via1(cell, x, rail_y(row))
            via2(cell, x, rail_y(row))
            found = True
        if not found:
            raise ValueError("net %s has no place in the row at y %.2f" % (net, row.y))
    low = min(levels) - COLUMN_WIDTH / 2
    high = max(levels) + COLUMN_WIDTH / 2 if top is None else top
    box(cell, METAL3, x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)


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


MIRROR_HALF = ["d4", "n", "d4", "n", "d4", "n", "d4", "n", "d3",
               "d5", "n", "d4", "n", "d4", "n", "d4", "n", "d4"]
N_LINE_HALF = ["n", "d14", "n", "d14", "n", "d14", "n", "d14"]
DIODE_HALF = ["d20", "gz", "d20", "gz"]
RETURN_HALF = ["d7", "y", "d7", "y"]

# z19 marks the unit that is T19 in the first row and T21 in the second
SINK_HALF = ["x", "xr", "zr", "x", "xr", "z", "z19", "z", "xr", "x", "zr", "xr", "x"]


def sink_rows():
    first = [net.replace("z19", "z") for net in SINK_HALF]
    second = [net.replace("z19", "d20") for net in SINK_HALF]
    return first + second[::-1], second + first[::-1]


# input pair units of four fingers by source, dummies at both ends
PAIR_ORDER = ["xr"] * 4 + ["x"] * 4 + ["y"] + ["x"] * 4 + ["xr"] * 4
PAIR_DRAIN = {"x": "d4", "y": "g", "xr": "n"}


# placement
BLOCK_WIDTH = 142.0
SPINES = (1.0, BLOCK_WIDTH - 1.0 - SPINE_WIDTH)
START_X = 3.5
SINK_X = 9.5
PAIR_X = 9.0
PAIR_GAP = 0.6
MIRROR_X = 33.0
N_LINE_X = 83.0
DIODE_X = 20.0
T3P_X = 65.0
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
Y_SPLIT = 64.45
Y_RETURN = 71.95

# vertical metal3 wires: net, x, rows joined
COLUMNS = [
    ("d4", 60.0, ["mirror", "pair"]),
    ("d4", START_X + 2.53, ["pair", "sink_a"]),
    ("d3", 64.0, ["mirror", "cascode"]),
    ("d5", 70.5, ["mirror", "cascode"]),
    ("d14", 83.0, ["mirror", "cascode"]),
    ("n", 100.0, ["mirror", "pair", "split"]),
    ("g", 67.5, ["cascode", "pair"]),
    ("d7", 72.8, ["cascode", "return"]),
    ("d20", 35.0, ["cascode", "sink_a", "sink_b"]),
    ("gz", 40.0, ["cascode", "split"]),
    ("xr", 25.0, ["pair", "sink_a", "sink_b"]),
    ("zr", 30.0, ["sink_a", "sink_b", "split"]),
]
PORT_COLUMNS = [
    ("x", 50.0, ["pair", "sink_a", "sink_b"]),
    ("y", 65.5, ["pair", "return"]),
    ("z", 80.0, ["cascode", "sink_a", "sink_b", "split"]),
    ("vbpc", 78.0, ["cascode"]),
    ("vbn", 120.0, ["sink_a", "sink_b"]),
]
VBP_X = 130.0


def device_specs():
    def mos(kind, finger_width, length, fingers):
        width = finger_width * fingers
        return (device_name(kind, width, length, fingers), kind,
                {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)})

    def tap(kind, length, fingers):
        span = round(fingers * (PITCH_BASE + length) + DEVICE_MARGIN - 0.4, 1)
        height = NTAP_HEIGHT if kind == "ntap1" else PTAP_HEIGHT
        return (tap_name(kind, span, height), kind, {"w": "%gu" % span, "l": "%gu" % height})

    def unit_fingers(half):
        return 4 * len(half) + 2

    mirror = unit_fingers(MIRROR_HALF)
    n_line = unit_fingers(N_LINE_HALF)
    diode = unit_fingers(DIODE_HALF)
    sinks = unit_fingers(SINK_HALF)
    y_return = unit_fingers(RETURN_HALF)
    return [
        mos("nmos", 4, 1, 4), mos("nmos", 4, 1, 2), mos("nmos", 4, 1, 64), mos("nmos", 4, 1, 6),
        mos("nmos", 8, 2, sinks), mos("nmos", 1, 2, 2), mos("nmos", 8, 4, y_return),
        mos("pmos", 10, 0.26, mirror), mos("pmos", 10, 0.26, n_line), mos("pmos", 10, 2, diode),
        mos("pmos", 10, 0.26, 2), mos("pmos", 10, 0.26, 4), mos("pmos", 10, 0.26, 16),
        tap("ntap1", 0.26, mirror), tap("ntap1", 0.26, n_line), tap("ntap1", 2, diode),
        tap("ntap1", 0.26, 4), tap("ntap1", 0.26, 16),
        tap("ptap1", 2, sinks), tap("ptap1", 2, 2), tap("ptap1", 4, y_return), tap("ptap1", 1, 2),
    ]


def well(cell, row, left, right):
    box(cell, NWELL, left - WELL_MARGIN, row.tap_bottom - TAP_WELL_MARGIN,
        right + WELL_MARGIN, row.y + row.width + WELL_MARGIN)


def draw_ccii_neg(library):
    generate_pcells(device_specs())
    cell = gdstk.Cell("ccii_neg")
    library.add(cell)
    rows = {}

    # pmos mirror on d4, then the n line
    row = rows["mirror"] = make_row(Y_MIRROR, 10, rail="vdd", tap="ntap1",
                                    buses={"d4": 1.0, "d3": 2.4, "d5": 3.8, "n": 5.2, "d14": 6.6})
    units = mirrored(MIRROR_HALF)
    place(cell, library, row, "pmos", 0.26, 10, MIRROR_X, unit_strips("vdd", units), unit_gates("vdd", "d4", units))
    units = mirrored(N_LINE_HALF)
    end = place(cell, library, row, "pmos", 0.26, 10, N_LINE_X,
                unit_strips("vdd", units), unit_gates("vdd", "n", units))
    well(cell, row, MIRROR_X, end)

    # d20 diode and T3P in a vdd well, each cascode with its body on its source
    row = rows["cascode"] = make_row(Y_CASCODE, 10, rail="vdd", tap="ntap1",
                                     buses={"d20": 1.0, "gz": 2.4, "g": 3.8, "d3": 5.2, "d7": 6.6, "z": 8.0})
    units = mirrored(DIODE_HALF)
    place(cell, library, row, "pmos", 2, 10, DIODE_X, unit_strips("vdd", units), unit_gates("vdd", "d20", units))
    end = place(cell, library, row, "pmos", 0.26, 10, T3P_X, ["d3", "g", "d3"], ["vbpc"] * 2)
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

    # sinks on vbn in two cross-coupled rows, with the start-up device
    for name, y, units in zip(("sink_a", "sink_b"), (Y_SINK_A, Y_SINK_B), sink_rows()):
        row = rows[name] = make_row(y, 8, rail="vss", tap="ptap1",
                                    buses={"x": 1.0, "xr": 2.4, "zr": 3.8, "z": 5.2, "d20": 6.6})
        place(cell, library, row, "nmos", 2, 8, SINK_X, unit_strips("vss", units), unit_gates("vss", "vbn", units))
    row = rows["sink_a"]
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
    for net, x, names in COLUMNS:
        column(cell, net, x, [rows[name] for name in names])
    pins = {}
    for net, x, names in PORT_COLUMNS:
        column(cell, net, x, [rows[name] for name in names], top)
        pins[net] = x
    box(cell, METAL3, VBP_X - COLUMN_WIDTH / 2, top - 3.0, VBP_X + COLUMN_WIDTH / 2, top)
    pins["vbp"] = VBP_X

    # buses, gate buses and rails, joined to the spines
    left, right = SPINES[0], SPINES[1] + SPINE_WIDTH
    finish_row(cell, rows["mirror"], [(0, BLOCK_WIDTH)])
    finish_row(cell, rows["cascode"], [(left, DIODE_X)])
    pair_spans = rows["pair"].rail_spans["vss"]
    finish_row(cell, rows["pair"], [(left, pair_spans[0][0]), (pair_spans[-1][1], right)])
    for name in ("sink_a", "sink_b", "return"):
        finish_row(cell, rows[name], [(left, right)])
    finish_row(cell, rows["split"])

    # supply rails along the edges, spines at the sides
    for y in (0, top - RAIL_HEIGHT):
        box(cell, METAL1, 0, y, BLOCK_WIDTH, y + RAIL_HEIGHT)
        box(cell, METAL2, 0, y, BLOCK_WIDTH, y + RAIL_HEIGHT)
        for index in range(int(BLOCK_WIDTH / 2) - 1):
            via1(cell, 1.5 + 2 * index, y + 0.5)
            via1(cell, 1.5 + 2 * index, y + RAIL_HEIGHT - 0.5)
    box(cell, METAL1, left, 0, left + SPINE_WIDTH, rows["cascode"].rail_top)
    for x in SPINES:
        box(cell, METAL1, x, rows["pair"].rail_bottom, x + SPINE_WIDTH, top)

    # pins
    places = {}
    for name, x in pins.items():
        box(cell, METAL3, x - COLUMN_WIDTH / 2, top - 1.0, x + COLUMN_WIDTH / 2, top, PIN)
        cell.add(gdstk.Label(name, (x, top - 0.5), layer=METAL3, texttype=PIN))
        places[name] = (x, top - 0.5, METAL3)
    for name, y in (("vdd", 0), ("vss", top - RAIL_HEIGHT)):
        box(cell, METAL2, 0, y, BLOCK_WIDTH, y + RAIL_HEIGHT, PIN)
        cell.add(gdstk.Label(name, (BLOCK_WIDTH / 2, y + RAIL_HEIGHT / 2), layer=METAL2, texttype=PIN))
        places[name] = (BLOCK_WIDTH / 2, y + RAIL_HEIGHT / 2, METAL2)
    return cell, places


def write_png(gds, png):
    script = "\n".join([
        "import os, pya",
        "view = pya.LayoutView()",
        "view.load_layout(%r, 0)" % gds,
        "view.max_hier()",
        "view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))",
        "view.zoom_fit()",
        "view.save_image(%r, 2400, 1450)" % png,
    ])
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as handle:
        handle.write(script + "\n")
    try:
        subprocess.run(["klayout", "-zz", "-r", handle.name], check=True,
                       env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH))
    finally:
        os.unlink(handle.name)


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw_ccii_neg(library)
    gds = os.path.join(BUILD, "ccii_neg.gds")
    library.write_gds(gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("ccii_neg: %.2f um wide, %.2f um high, %.0f um2" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    for name, (x, y, layer) in sorted(pins.items()):
        print("  %-5s %7.2f %7.2f  layer %d" % (name, x, y, layer))
    write_png(gds, os.path.join(BUILD, "ccii_neg.png"))
