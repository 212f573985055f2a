"""TV1.d of SG13G2 on a GDS: every TopVia1 lies inside TopMetal1 with 0.42 um
of it all round. A via that reaches past the metal's edge misses, with a
negative enclosure.

Usage: check_topvia.py LAYOUT.gds [CELL]
"""
import sys

import klayout.db as db

from check_latchup import LayoutError, command, read_layers

ENCLOSURE_UM = 0.42

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# the search for one via's enclosure spans -RANGE_UM to +RANGE_UM
RANGE_UM = 1.0


def inside(via, metal, enclosure):
    # the via lies inside the metal with `enclosure` database units all round (grown where negative)
    return not via.inside(metal.sized(-enclosure)).is_empty()


def enclosure(via, metal, dbu):
    """Largest enclosure of one via by the metal, in um, to one database unit: how far the
    metal can shrink (grow, where negative) with the via still inside it. A via that crosses
    the metal's edge reads negative; the reading stops at -RANGE_UM."""
    frame = via.bbox().enlarged(round(3 * RANGE_UM / dbu))
    local = metal & db.Region(frame)
    low, high = -round(RANGE_UM / dbu), round(RANGE_UM / dbu)
    if not inside(via, local, low):
        return low * dbu
    while high - low > 1:
        middle = (low + high) // 2
        if inside(via, local, middle):
            low = middle
        else:
            high = middle
    return low * dbu


def check(path, name=None):
    dbu, layers = read_layers(path, (TOPVIA1, TOPMETAL1), name)
    vias, metal = layers[TOPVIA1], layers[TOPMETAL1]
    if vias.is_empty():
        raise LayoutError(f"{path} holds no TopVia1")
    limit = metal.sized(-round(ENCLOSURE_UM / dbu))
    missed = vias.not_inside(limit)
    found = [(polygon.bbox(), enclosure(db.Region(polygon), metal, dbu)) for polygon in missed.each()]
    return vias.count(), found, dbu


def report(count, found, dbu):
    for box, distance in found:
        print(f"TV1.d: {distance:.3f} um, under {ENCLOSURE_UM:g} um, at "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    print(f"topvia1_polygons = {count}")
    print(f"tv1d_violations = {len(found)}")
    return 0 if not found else 1


def main(arguments):
    return command(arguments, __doc__, check, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
