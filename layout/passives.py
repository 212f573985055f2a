import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
DEVICE_DIR = os.path.join(BUILD, "pcells")
sys.path.insert(0, os.path.join(ROOT, "design"))

import trim_bank  # noqa: E402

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

# layers
ACTIV, GATPOLY, CONT, PSD = 1, 5, 6, 14
M1, M2, M3, M4, M5, TM1 = 8, 10, 30, 50, 67, 126
VIA = {(M1, M2): 19, (M2, M3): 29, (M3, M4): 49, (M4, M5): 66, (M5, TM1): 125}
METALS = (M1, M2, M3, M4, M5, TM1)
PIN, TEXT = 2, 25

# array geometry: rows from the bottom, A = C1 (common v1), B = C2 (common vss)
ROWS = "ABBAABBA"
COLUMNS = 10
PLATE = DUMMY_SIDE + 1.2
COLUMN_GAP = 2.4
BUS_GAP = 4.2
MIXED_GAP = 2.0
SHIELD = 0.8
TRACK = 1.0
TRACK_PITCH = 2.0
BUS_PITCH = 3.0
PLATE_SPACE = 0.6
TM1_SPACE = 1.64

# sites of the bits and of spare units; every other site of a bank's rows takes its fixed part
PLACEMENT = {
    "A": {
        "n0": [(3, 4)],
        "n1": [(3, 5), (4, 4)],
        "n2": [(3, 3), (4, 6), (3, 6), (4, 3)],
        "n3": [(3, 2), (4, 7), (4, 2), (3, 7), (3, 1), (4, 8), (4, 1), (3, 8)],
        "spare": [],
    },
    "B": {
        "n0": [(2, 4)],
        "n1": [(2, 5), (5, 4)],
        "n2": [(2, 3), (5, 6), (2, 6), (5, 3)],
        "n3": [(2, 2), (5, 7), (5, 2), (2, 7), (2, 1), (5, 8), (5, 1), (2, 8)],
        "spare": [],
    },
}
SWITCHED = {"A": "in", "B": "v2"}

DEVICES = {
    "rppd": ("rppd", {"w": "%gu" % RES_WIDTH, "l": "%gu" % RES_LENGTH, "b": "0", "ps": "0.18u"}),
}
for side in sorted(set((FIXED_SIDE, DUMMY_SIDE) + BIT_SIDES)):
    DEVICES["cmim%d" % round(side * 100)] = ("cmim", {"w": "%gu" % side, "l": "%gu" % side})
for bit in range(4):
    DEVICES["switch%d" % bit] = ("nmos", {"w": "%gu" % SWITCH_WIDTH[bit], "l": "%gu" % SWITCH_LENGTH,
                                          "ng": str(SWITCH_FINGERS[bit])})


# the same name in every block for the same kit device
def device_name(name):
    pcell, params = DEVICES[name]
    return pcell + "_" + "_".join("%s%s" % (key, value.rstrip("u")) for key, value in params.items())


def make_devices():
    os.makedirs(DEVICE_DIR, exist_ok=True)
    lines = ["import pya"]
    for name, (pcell, params) in DEVICES.items():
        path = os.path.join(DEVICE_DIR, device_name(name) + ".gds")
        if os.path.exists(path):
            continue
        lines += [
            "lay = pya.Layout()",
            "lay.technology_name = 'sg13g2'",
            "lay.dbu = 0.001",
            "cell = lay.create_cell(%r, 'SG13_dev', %r)" % (pcell, params),
            "top = lay.create_cell(%r)" % device_name(name),
            "top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))",
            "top.flatten(True)",
            "lay.write(%r)" % path,
        ]
    script = os.path.join(BUILD, "passives_devices.py")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                    "ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", script], check=True, env=env)


def device(library, name):
    cell_name = device_name(name)
    for cell in library.cells:
        if cell.name == cell_name:
            return cell
    path = os.path.join(DEVICE_DIR, cell_name + ".gds")
    if not os.path.exists(path):
        make_devices()
    source = gdstk.read_gds(path)
    found = None
    for cell in source.cells:
        if cell.name == cell_name:
            found = cell
    if found is None:
        raise RuntimeError("no cell %s in %s" % (cell_name, path))
    found.flatten()
    found.remove(*found.labels)
    library.add(found)
    return found


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = snap(min(x0, x1)), snap(max(x0, x1))
    y0, y1 = snap(min(y0, y1)), snap(max(y0, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def via_fill(cell, layer, x0, y0, x1, y1, size, space, inset):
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
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1):
    # metals from bottom to top over the box, with the vias between each pair
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
        if upper == TM1:
            via_fill(cell, VIA[(lower, upper)], x0, y0, x1, y1, 0.42, 0.84, 0.42)
        else:
            via_fill(cell, VIA[(lower, upper)], x0, y0, x1, y1, 0.19, 0.29, 0.06)


def pin(cell, pins, name, layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1, PIN)
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    cell.add(gdstk.Label(name, centre, layer=layer, texttype=TEXT))
    pins[name] = (round(centre[0], 3), round(centre[1], 3), layer)


def ptap(cell, x0, y0, x1, y1):
    # substrate tie with its own metal1
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, M1, x0, y0, x1, y1)
    via_fill(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.08)


def draw_switch(library, bit, reach):
    # nmos with sources joined below, gates and drains on metal2 bars above
    cell = library.new_cell("switch%d" % bit)
    cell.add(gdstk.Reference(device(library, "switch%d" % bit)))
    fingers = SWITCH_FINGERS[bit]
    height = SWITCH_WIDTH[bit] / fingers
    strips = [0.15 + 0.51 * i for i in range(fingers + 1)]
    right = strips[-1] + 0.15

    for i, x in enumerate(strips):
        if i % 2 == 0:
            rect(cell, M1, x - 0.08, -0.9, x + 0.08, 0)
            rect(cell, CONT, x - 0.08, height + 0.46, x + 0.08, height + 0.62)
            rect(cell, M1, x - 0.13, height + 0.36, x + 0.13, height + 0.72)
            rect(cell, VIA[(M1, M2)], x - 0.095, height + 0.445, x + 0.095, height + 0.635)
        else:
            rect(cell, M1, x - 0.08, height, x + 0.08, height + 1.55)
            rect(cell, M1, x - 0.13, height + 1.05, x + 0.13, height + 1.55)
            rect(cell, VIA[(M1, M2)], x - 0.095, height + 1.205, x + 0.095, height + 1.395)
    for j in range(fingers):
        x = 0.34 + 0.51 * j
        rect(cell, GATPOLY, x, height, x + 0.13, height + 0.72)
    rect(cell, GATPOLY, 0.0, height + 0.36, right, height + 0.72)

    stack(cell, M1, M2, 0.07, -1.5, right - 0.07, -0.9)
    rect(cell, M2, -3.0, height + 0.34, right, height + 0.74)
    rect(cell, M2, 0.07, height + 1.05, reach, height + 1.55)
    rect(cell, M2, 0.07, -1.5, reach, -0.9)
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
        for column in range(COLUMNS):
            nets[(row, column)] = SWITCHED[bank]
    for bank, groups in PLACEMENT.items():
        for net, sites in groups.items():
            for site in sites:
                if ROWS[site[0]] != bank or nets[site] != SWITCHED[bank]:
                    raise ValueError("site %s cannot take %s of bank %s" % (site, net, bank))
                nets[site] = net
    for bank in "AB":
        counts = [list(nets[(r, c)] for r in range(len(ROWS)) if ROWS[r] == bank
                       for c in range(COLUMNS)).count(net) for net in ("n0", "n1", "n2", "n3")]
        fixed = sum(1 for r in range(len(ROWS)) if ROWS[r] == bank
                    for c in range(COLUMNS) if nets[(r, c)] == SWITCHED[bank])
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
        if net != "spare":
            key = "switched" if net in SWITCHED.values() else net
            used.setdefault(channel_of(row), set()).add(key)
    slots = {k: [n for n in order if n in used.get(k, ())] for k in range(-1, rows)}
    counts = {k: max(len(slots[k]), len(slots[rows - 2 - k])) for k in slots}

    # site corners
    xs = [0.0]
    for column in range(-1, COLUMNS):
        gap = BUS_GAP if column == COLUMNS - 1 else COLUMN_GAP
        xs.append(xs[-1] + PLATE + gap)
    ys = [0.0]
    for k in range(-1, rows):
        n = counts[k]
        width = 2 * PLATE_SPACE + n * TRACK + (n - 1) * (TRACK_PITCH - TRACK) if n else MIXED_GAP
        ys.append(ys[-1] + PLATE + width)
    x = {c: xs[c + 1] for c in range(-1, COLUMNS + 1)}
    y = {r: ys[r + 1] for r in range(-1, rows + 1)}

    def track_y(k, net):
        bottom = y[k] + PLATE + PLATE_SPACE + slots[k].index(net) * TRACK_PITCH
        return bottom, bottom + TRACK

    def tm1_band(row):
        middle = y[row] + PLATE / 2
        return middle - 3.0, middle + 3.0

    # units and dummies, each centred on its site
    ring = [(r, c) for r in range(-1, rows + 1) for c in range(-1, COLUMNS + 1)
            if r in (-1, rows) or c in (-1, COLUMNS)]
    origin = {}
    tm1 = {}
    for site in list(nets) + ring:
        net = nets.get(site, "spare")
        side = DUMMY_SIDE if net == "spare" else FIXED_SIDE if net in SWITCHED.values() else BIT_SIDES[int(net[1])]
        unit = device(library, "cmim%d" % round(side * 100))
        r, c = site
        origin[site] = (snap(x[c] + PLATE / 2 - side / 2), snap(y[r] + PLATE / 2 - side / 2), side)
        cell.add(gdstk.Reference(unit, origin[site][:2]))
        (a, b), (d, e) = top_plate(unit)
        tm1[site] = (origin[site][0] + a, origin[site][1] + b, origin[site][0] + d, origin[site][1] + e)

    # tracks and stubs
    extent = {}
    for (row, column), net in sorted(nets.items()):
        if net == "spare":
            continue
        bank = ROWS[row]
        key = "switched" if net == SWITCHED[bank] else net
        k = channel_of(row)
        bottom, top = track_y(k, key)
        below = k == row - 1
        stub = x[column] + PLATE / 2 + (-4.0 if below else 4.0)
        mim_x, mim_y, side = origin[(row, column)]
        edge = mim_y - 0.6 if below else mim_y + side + 0.6
        inner = edge + (0.5 if below else -0.5)
        rect(cell, M4, stub - 0.4, inner, stub + 0.4, bottom if below else top)
        via_fill(cell, VIA[(M4, M5)], stub - 0.4, edge, stub + 0.4, inner, 0.19, 0.29, 0.06)
        via_fill(cell, VIA[(M4, M5)], stub - 0.4, bottom, stub + 0.4, top, 0.19, 0.29, 0.06)
        span = extent.setdefault((bank, k, key), [stub - 0.4, stub + 0.4])
        span[0], span[1] = min(span[0], stub - 0.4), max(span[1], stub + 0.4)

    # top plate straps
    for row in range(rows):
        low, high = tm1_band(row)
        first = -1 if ROWS[row] == "B" else 0
        for column in range(first, COLUMNS - 1):
            rect(cell, TM1, tm1[(row, column)][2] - 1.0, low, tm1[(row, column + 1)][0] + 1.0, high)
    bus_left = max(tm1[(row, COLUMNS - 1)][2] for row in range(-1, rows + 1)) + TM1_SPACE
    bus_right = min(tm1[(row, COLUMNS)][0] for row in range(-1, rows + 1)) - TM1_SPACE
    for row in range(rows):
        if ROWS[row] == "A":
            low, high = tm1_band(row)
            rect(cell, TM1, tm1[(row, COLUMNS - 1)][2] - 1.0, low, bus_right, high)

    # spares: bottom plate tied to the row's top plate
    for (row, column), net in nets.items():
        if net != "spare":
            continue
        low, high = tm1_band(row)
        if ROWS[row] == "A":
            tab = (x[column] + PLATE, x[column] + PLATE + 1.2)
        else:
            tab = (x[column] - 1.2, x[column])
        rect(cell, M5, tab[0], low + 1.0, tab[1], high - 1.0)
        via_fill(cell, VIA[(M5, TM1)], tab[0], low + 1.0, tab[1], high - 1.0, 0.42, 0.84, 0.2)

    # ring dummies: tabs outward under the vss ring
    for r, c in ring:
        if r == -1:
            box = (x[c], y[r] - 1.4, x[c] + PLATE, y[r])
        elif r == rows:
            box = (x[c], y[r] + PLATE, x[c] + PLATE, y[r] + PLATE + 1.4)
        elif c == -1:
            box = (x[c] - 1.4, y[r], x[c], y[r] + PLATE)
        else:
            box = (x[c] + PLATE, y[r], x[c] + PLATE + 1.4, y[r] + PLATE)
        rect(cell, M5, *box)
        via_fill(cell, VIA[(M5, TM1)], *box, 0.42, 0.84, 0.12)
    left, right = x[-1] - 1.7, x[COLUMNS] + PLATE + 1.7
    bottom, top = y[-1] - 1.7, y[rows] + PLATE + 1.7
    rect(cell, TM1, left, bottom, x[-1] + 3.0, top)
    rect(cell, TM1, x[COLUMNS] + PLATE - 3.0, bottom, right, top)
    rect(cell, TM1, left, y[rows] + PLATE - 3.0, right, top)
    rect(cell, TM1, left, bottom, tm1[(-1, COLUMNS - 1)][2], y[-1] + 3.0)
    rect(cell, TM1, tm1[(-1, COLUMNS)][0], bottom, right, y[-1] + 3.0)

    # vss shields between rows of the two banks, tied at the ring
    for k in range(rows - 1):
        if not slots[k] and ROWS[k] != ROWS[k + 1]:
            middle = y[k] + PLATE + MIXED_GAP / 2
            low, high = middle - SHIELD / 2, middle + SHIELD / 2
            rect(cell, M5, left, low, right, high)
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
            for port, key in (("drain", "n%d" % bit), ("source", "switched")):
                level = origin_y + ports[port]
                x0, x1 = bus_x(bank, key)
                rect(cell, M3, pad[bank] - 0.6 * sign, level - 0.25, x1 if bank == "B" else x0, level + 0.25)
                via_fill(cell, VIA[(M3, M4)], x0, level - 0.25, x1, level + 0.25, 0.19, 0.29, 0.06)
                spans.setdefault((bank, key), []).append(level)
            gates[(bank, bit)] = (origin_x - sign * 3.0, origin_y + ports["gate"])
        taps[bank] = (origin_x - sign * 2.3, origin_x - sign * 1.3, origin_y + ports["top"])

    # tracks to the buses
    for (bank, k, key), (x0, x1) in extent.items():
        low, high = track_y(k, key)
        b0, b1 = bus_x(bank, key)
        if bank == "B":
            rect(cell, M5, b0, low, x1, high)
        else:
            rect(cell, M5, x0, low, b1, high)
        via_fill(cell, VIA[(M4, M5)], b0, low, b1, high, 0.19, 0.29, 0.06)
        spans.setdefault((bank, key), []).extend([low, high])

    # gate lines down to the trim lines along the bottom
    trim_y = [bottom - 2.0 - 1.3 * bit for bit in range(4)]
    edge_y = bottom - 9.0
    line_x = {}
    for (bank, bit), (gx, gy) in gates.items():
        if bank == "B":
            x0 = gx - 1.5 - 1.6 * bit
            line_x[(bank, bit)] = (x0 - 1.0, x0)
            rect(cell, M3, x0 - 1.0, gy - 0.25, gx + 0.6, gy + 0.25)
        else:
            x0 = gx + 1.5 + 1.6 * bit
            line_x[(bank, bit)] = (x0, x0 + 1.0)
            rect(cell, M3, gx - 0.6, gy - 0.25, x0 + 1.0, gy + 0.25)
        l0, l1 = line_x[(bank, bit)]
        rect(cell, M4, l0, trim_y[bit] - 0.3, l1, gy + 0.25)
        via_fill(cell, VIA[(M3, M4)], l0, gy - 0.25, l1, gy + 0.25, 0.19, 0.29, 0.06)
        via_fill(cell, VIA[(M3, M4)], l0, trim_y[bit] - 0.3, l1, trim_y[bit] + 0.3, 0.19, 0.29, 0.06)
    west = min(v[0] for v in line_x.values()) - 1.0
    east = max(v[1] for v in line_x.values()) + 1.5
    for bit in range(4):
        rect(cell, M3, west, trim_y[bit] - 0.3, line_x[("A", bit)][1], trim_y[bit] + 0.3)
        pin(cell, pins, "t%d" % bit, M3, west, trim_y[bit] - 0.3, west + 1.0, trim_y[bit] + 0.3)

    # buses
    for bank in "AB":
        for key in order:
            x0, x1 = bus_x(bank, key)
            levels = spans[(bank, key)]
            low = min(levels) - 0.3
            if bank == "A" and key == "switched":
                low = edge_y
                stack(cell, M3, M4, x0, edge_y, x1, edge_y + 1.5)
                pin(cell, pins, "in", M3, x0, edge_y, x1, edge_y + 1.5)
            rect(cell, M4, x0, low, x1, max(levels) + 0.3)

    # v2 to the west edge, above the switches
    level = sum(track_y(max(k for bank, k, key in extent if bank == "B"), "switched")) / 2
    x0, x1 = bus_x("B", "switched")
    rect(cell, M3, west, level - 0.5, x1, level + 0.5)
    via_fill(cell, VIA[(M3, M4)], x0, level - 0.5, x1, level + 0.5, 0.19, 0.29, 0.06)
    pin(cell, pins, "v2", M3, west, level - 0.5, west + 1.0, level + 0.5)

    # v1 down to the south edge
    rect(cell, TM1, bus_left, edge_y, bus_right, y[rows - 1] + PLATE)
    pin(cell, pins, "v1", TM1, bus_left, edge_y, bus_right, edge_y + 3.0)

    # vss rail, taps and the dummy ring's tie
    rect(cell, M1, west, edge_y, east + 3.0, edge_y + 2.0)
    rect(cell, M2, west, edge_y, east + 3.0, edge_y + 2.0)
    via_fill(cell, VIA[(M1, M2)], west, edge_y, east + 3.0, edge_y + 2.0, 0.19, 0.29, 0.06)
    pin(cell, pins, "vss", M2, west, edge_y, west + 3.0, edge_y + 2.0)
    for t0, t1, tap_top in taps.values():
        rect(cell, M1, t0, edge_y + 1.0, t1, tap_top)
    rect(cell, TM1, right - 3.0, bottom, east + 3.0, bottom + 3.0)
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
    unit = device(library, "rppd")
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
                    rect(cell, M1, run[0] * RES_PITCH + 0.02, head_y[side][0], run[-1] * RES_PITCH + 3.98, head_y[side][1])
            if len(runs) > 1:
                for run in runs:
                    x = run[0] * RES_PITCH + RES_WIDTH / 2
                    rect(cell, M1, x - 0.2, head_y[side][0], x + 0.2, level + sign * 0.25)
                    rect(cell, VIA[(M1, M2)], x - 0.095, level - 0.095, x + 0.095, level + 0.095)
                x0 = runs[0][0] * RES_PITCH + RES_WIDTH / 2 - 0.25
                x1 = runs[-1][0] * RES_PITCH + RES_WIDTH / 2 + 0.25
                rect(cell, M2, x0, level - 0.25, x1, level + 0.25)
                level += sign * 1.0
        edges[side] = level + sign * 0.5

    # ports
    top, bottom = edges["top"] + 1.0, edges["bottom"] - 5.0
    for side in ("top", "bottom"):
        for net in EXITS[side]:
            i = min(i for i, head in enumerate(heads) if head[side] == net)
            x = i * RES_PITCH + RES_WIDTH / 2
            if side == "top":
                rect(cell, M1, x - 0.2, head_y[side][0], x + 0.2, top)
                stack(cell, M1, M3, x - 0.5, top - 1.0, x + 0.5, top)
                pin(cell, pins, net, M3, x - 0.5, top - 1.0, x + 0.5, top)
            else:
                rect(cell, M1, x - 0.2, edges["bottom"], x + 0.2, head_y[side][1])
                stack(cell, M1, M3, x - 0.5, edges["bottom"] - 1.0, x + 0.5, edges["bottom"])
                rect(cell, M3, x - 0.5, bottom, x + 0.5, edges["bottom"])
                pin(cell, pins, net, M3, x - 0.5, bottom, x + 0.5, bottom + 1.0)

    # dummies and the vss rail with its substrate tie
    rail = (bottom, bottom + 2.0)
    for i, outside in ((0, west), (count - 1, east)):
        if heads[i] != {"top": "vss", "bottom": "vss"}:
            continue
        rect(cell, M1, outside, rail[0], outside + (0.6 if i == 0 else -0.6), head_y["top"][1])
        for side in ("top", "bottom"):
            rect(cell, M1, outside, head_y[side][0], i * RES_PITCH + RES_WIDTH / 2, head_y[side][1])
    rect(cell, M1, west, rail[0], east, rail[1])
    rect(cell, M2, west, rail[0], east, rail[1])
    via_fill(cell, VIA[(M1, M2)], west, rail[0], east, rail[1], 0.19, 0.29, 0.06)
    ptap(cell, west + 0.3, rail[0] + 0.3, east - 0.3, rail[1] - 0.3)
    pin(cell, pins, "vss", M2, east - 3.0, rail[0], east, rail[1])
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
    vx, vy, _ = bank_pins["v1"]
    rx, ry, _ = placed["v1"]
    stack(top, M3, TM1, vx - 1.5, south - 4.0, vx + 1.5, south + 1.0)
    rect(top, M3, rx - 0.5, ry, rx + 0.5, south - 4.0)
    ix, iy, _ = bank_pins["in"]
    rx, ry, _ = placed["in"]
    middle = south - 3.0
    rect(top, M3, ix - 0.5, middle - 0.5, ix + 0.5, iy)
    rect(top, M3, min(ix, rx) - 0.5, middle - 0.5, max(ix, rx) + 0.5, middle + 0.5)
    rect(top, M3, rx - 0.5, ry, rx + 0.5, middle + 0.5)
    sx, sy, _ = placed["vss"]
    east = res_box[1][0] + dx
    rect(top, M2, east, sy - 1.0, east + 2.0, south + 1.0)
    rect(top, M2, sx - 1.5, sy - 1.0, east + 2.0, sy + 1.0)

    # every port of both blocks labelled here
    pins = {}
    for source in (bank_pins, placed):
        for name, (x, y, layer) in source.items():
            half = 1.0 if layer == TM1 else 0.25
            rect(top, layer, x - half, y - half, x + half, y + half, PIN)
            top.add(gdstk.Label(name, (x, y), layer=layer, texttype=TEXT))
            pins.setdefault(name, (x, y, layer))
    return top, pins


def check_circuits(root):
    # the constants above against the circuits as they stand
    caps, switches, resistors = {}, {}, set()
    for name in ("trim_bank", "integrator_lossy", "integrator"):
        for line in open(os.path.join(root, "circuits", name + ".spice")):
            words = line.split("$")[0].split()
            params = dict(word.split("=") for word in words if "=" in word)
            if "cap_cmim" in words:
                caps.setdefault(words[2], []).append((params["w"], params["l"]))
            elif "sg13_lv_nmos" in words:
                switches[words[1]] = (params["w"], params["l"], params["ng"])
            elif "rppd" in words:
                resistors.add((words[1], words[2], params["w"], params["l"]))
    wanted = {"switched": [("%gu" % FIXED_SIDE,) * 2] * FIXED_UNITS}
    for bit in range(4):
        wanted["n%d" % bit] = [("%gu" % BIT_SIDES[bit],) * 2] * BIT_UNITS[bit]
        if switches.get("n%d" % bit) != ("%gu" % SWITCH_WIDTH[bit], "%gu" % SWITCH_LENGTH, str(SWITCH_FINGERS[bit])):
            raise SystemExit("switch of n%d differs from the circuit: %s" % (bit, switches.get("n%d" % bit)))
    if caps != wanted:
        raise SystemExit("trim bank units differ from the circuit")
    chains = {(a, b, "%gu" % RES_WIDTH, "%gu" % RES_LENGTH) for nodes in CHAINS.values() for a, b in zip(nodes, nodes[1:])}
    if resistors != chains:
        raise SystemExit("resistor units differ from the circuit: %s" % sorted(resistors ^ chains))


if __name__ == "__main__":
    check_circuits(ROOT)
    library = gdstk.Library("passives", unit=1e-6, precision=1e-9)
    cell, pins = draw_passives(library)
    os.makedirs(BUILD, exist_ok=True)
    library.write_gds(os.path.join(BUILD, "passives.gds"))
    for block in library.cells:
        if block.name in ("trim_banks", "resistors", "passives"):
            (x0, y0), (x1, y1) = block.bounding_box()
            print("%s: %.1f um by %.1f um, %.0f um2" % (block.name, x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    for name, value in sorted(pins.items()):
        print(name, value)
