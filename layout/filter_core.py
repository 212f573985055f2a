import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import ccii_neg  # noqa: E402
import ccii_pos  # noqa: E402
import passives  # noqa: E402
from passives import M1, M2, M3, M4, PIN, TEXT, VIA, rect, via_fill  # noqa: E402

# floorplan: the conveyors side by side under the passives, tops aligned, ccii_pos on the left
LEFT = 2.0
GAP = 3.0

# routing channel between the conveyors' top pins and the resistor row, tracks from the bottom;
# vbp carries no current, so it parts the bias lines from v2
CHANNEL = ("vbn", "vbpc", "vbp", "v2", "x2", "x1", "v1")
TRACK = 1.0
TRACK_PITCH = 2.5
RISER = 0.6
CHANNEL_MARGIN = 2.0

POS_NETS = {"y": "v2", "x": "x1", "z": "v1", "vbn": "vbn", "vbp": "vbp", "vbpc": "vbpc"}
NEG_NETS = {"y": "v1", "x": "x2", "z": "v2", "vbn": "vbn", "vbp": "vbp", "vbpc": "vbpc"}
BIAS = ("vbn", "vbp", "vbpc")

VSS_STRAPS = (10.0, 45.0, 120.0)
VDD_STRAPS = (0.5, 41.6, 82.8)
STRAP = 3.0


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def pad(cell, x, y):
    # metal3 riser onto a metal4 track
    rect(cell, M3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
    rect(cell, M4, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
    via_fill(cell, VIA[(M3, M4)], x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2, 0.19, 0.29, 0.06)


def port(cell, name, layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1, PIN)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=TEXT))


def draw_filter_core(library):
    passives.check_circuits(ROOT)
    core = library.new_cell("filter_core")
    pos, pos_pins = ccii_pos.draw_ccii_pos(library)
    neg, neg_pins = ccii_neg.draw_ccii_neg(library)
    block, passive_pins = passives.draw_passives(library)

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
    track_y = {net: channel + CHANNEL_MARGIN + TRACK_PITCH * index for index, net in enumerate(CHANNEL)}
    passive_y = track_y[CHANNEL[-1]] + TRACK / 2 + 1.5 - south
    core.add(gdstk.Reference(pos, (pos_x, pos_y)))
    core.add(gdstk.Reference(neg, (neg_x, 0)))
    core.add(gdstk.Reference(block, (passive_x, passive_y)))
    placed = {name: (x + passive_x, y + passive_y) for name, (x, y, _) in passive_pins.items()}

    # conveyor pins up to their tracks
    reach = {net: [] for net in CHANNEL}
    for pins, nets, x_offset in ((pos_pins, POS_NETS, pos_x), (neg_pins, NEG_NETS, neg_x)):
        for name, net in nets.items():
            x = pins[name][0] + x_offset
            rect(core, M3, x - RISER / 2, channel - 1.0, x + RISER / 2, track_y[net])
            pad(core, x, track_y[net])
            reach[net].append(x)

    # resistor ends x1 and x2 down to theirs
    for net in ("x1", "x2"):
        x, y = placed[net]
        rect(core, M3, x - 0.5, track_y[net], x + 0.5, y + 0.5)
        pad(core, x, track_y[net])
        reach[net].append(x)

    # v1 drops on metal4 from the strap under the banks, over the resistor row
    x, _ = placed["v1"]
    banks = next(reference.cell for reference in block.references if reference.cell.name == "trim_banks")
    bank_south = passive_y + size(banks)[1]
    rect(core, M4, x - 0.5, track_y["v1"] - TRACK / 2, x + 0.5, bank_south - 3.0)
    reach["v1"].append(x)

    # v2 from the west edge of the banks down the left side
    x, y = placed["v2"]
    riser = TRACK / 2
    rect(core, M3, 0, y - 0.5, x, y + 0.5)
    rect(core, M3, 0, track_y["v2"], TRACK, y + 0.5)
    pad(core, riser, track_y["v2"])
    reach["v2"].append(riser)

    # tracks, the bias nets out to the west edge
    for net in CHANNEL:
        xs = reach[net] + ([0.5] if net in BIAS else [])
        rect(core, M4, min(xs) - TRACK / 2, track_y[net] - TRACK / 2, max(xs) + TRACK / 2, track_y[net] + TRACK / 2)

    # vss: conveyor rails joined, strapped up to the banks' rail
    rail_low = channel - 2.0
    for layer in (M1, M2):
        rect(core, layer, pos_x, rail_low, right, channel)
    bank_rail = passive_y + passive_pins["vss"][1] - 1.0
    for offset in VSS_STRAPS:
        rect(core, M2, pos_x + offset, rail_low, pos_x + offset + STRAP, bank_rail + 2.0)

    # vdd: one rail along the bottom, ccii_pos strapped down to it
    for layer in (M1, M2):
        rect(core, layer, pos_x, 0, right, 2.0)
        for offset in VDD_STRAPS:
            rect(core, layer, pos_x + offset, 0, pos_x + offset + STRAP, pos_y + 2.0)
    via_fill(core, VIA[(M1, M2)], pos_x, 0, neg_x, 2.0, 0.19, 0.29, 0.06)

    # ports
    pins = {}
    for name in ("in", "t3", "t2", "t1", "t0"):
        x, y = placed[name]
        half = 0.25
        port(core, name, M3, x - half, y - half, x + half, y + half)
        pins[name] = (x, y, M3)
    port(core, "v2", M3, 0, track_y["v2"] + 1.0, TRACK, track_y["v2"] + 2.0)
    pins["v2"] = (TRACK / 2, track_y["v2"] + 1.5, M3)
    for name in BIAS:
        y = track_y[name]
        port(core, name, M4, 0, y - TRACK / 2, TRACK, y + TRACK / 2)
        pins[name] = (TRACK / 2, y, M4)
    port(core, "vdd", M2, pos_x, 0, pos_x + 10.0, 2.0)
    pins["vdd"] = (pos_x + 5.0, 1.0, M2)
    port(core, "vss", M2, neg_x - GAP, rail_low, neg_x, channel)
    pins["vss"] = (neg_x - GAP / 2, channel - 1.0, M2)
    return core, pins


def main(arguments):
    if len(arguments) != 1:
        print("usage: filter_core.py LAYOUT.gds", file=sys.stderr)
        return 2
    library = gdstk.Library("filter_core", unit=1e-6, precision=1e-9)
    core, _ = draw_filter_core(library)
    target = os.path.abspath(arguments[0])
    os.makedirs(os.path.dirname(target), exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = core.bounding_box()
    print("filter_core: %.2f um by %.2f um, %.0f um2" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
