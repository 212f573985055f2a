"""LU.b of SG13G2 on a GDS: every part of an N+ area outside a well lies within
20 um of a substrate tie.

Usage: check_latchup.py LAYOUT.gds [CELL]
"""
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.05

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# the circle of the distance, inscribed so that a tie at the limit never passes by rounding
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell {name}")
        return cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise LayoutError(f"the layout has {len(tops)} top cells, name one")
    return layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def command(arguments, usage, check, report):
    """The command line of a rule script: check(LAYOUT.gds [CELL]), then report(*its result),
    which prints and returns 0 where the rule is met; 2 for wrong use, 1 for a layout that
    cannot be read or judged."""
    if not 1 <= len(arguments) <= 2:
        print(usage.strip(), file=sys.stderr)
        return 2
    try:
        result = check(*arguments)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(*result)


def read_layers(path, layers, name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    cell = top_cell(layout, name)
    return layout.dbu, {key: region(layout, cell, key) for key in layers}


def read(path, name=None):
    return read_layers(path, (ACTIV, CONT, PSD, NWELL), name)


def areas(layers):
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]
    nplus = activ - psd - nwell

    # a tie is p+ active outside the wells with a contact on it
    ties = ((activ & psd) - nwell).interacting(layers[CONT])
    return nplus, ties


def uncovered(nplus, ties, distance_um, dbu):
    radius = distance_um / dbu * math.cos(math.pi / CIRCLE_POINTS)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return nplus - reach


def worst_distance(nplus, ties, dbu, ceiling_um):
    """Smallest distance, to STEP_UM, within which every N+ part sees a tie, up to ceiling_um."""
    if not uncovered(nplus, ties, ceiling_um, dbu).is_empty():
        return math.inf
    low, high = 0.0, ceiling_um
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, name=None):
    dbu, layers = read(path, name)
    nplus, ties = areas(layers)
    if nplus.is_empty():
        raise LayoutError(f"{path} holds no N+ area outside a well")
    outside = uncovered(nplus, ties, LIMIT_UM, dbu)
    return worst_distance(nplus, ties, dbu, 2 * LIMIT_UM), [box for box in (p.bbox() for p in outside.each())], dbu


def report(worst, boxes, dbu):
    shown = "over 40" if math.isinf(worst) else f"{worst:.2f}"
    print(f"lub_worst_um = {shown}")
    for box in boxes:
        print(f"beyond {LIMIT_UM:g} um of a tie: ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) "
              f"to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")
    print("LU.b " + ("met" if not boxes else "missed"))
    return 0 if not boxes else 1


def main(arguments):
    return command(arguments, __doc__, check, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
