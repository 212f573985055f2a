"""The wide-metal spacing rules of SG13G2 on a GDS.

Usage: check_wide_metal.py LAYOUT.gds [CELL]
"""
import sys
from typing import NamedTuple

import klayout.db as db

from check_latchup import LayoutError, command, read_layers


class Rule(NamedTuple):
    name: str
    layer: tuple[int, int]
    wider_um: float
    run_um: float
    space_um: float


METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

RULES = [Rule(f"{name} wide", layer, 0.3 if name == "Metal1" else 0.39, 1.0, 0.22 if name == "Metal1" else 0.24)
         for name, layer in METALS.items()]
RULES += [Rule(f"{name} very wide", layer, 10.0, 10.0, 0.6) for name, layer in METALS.items()]
RULES += [Rule("TopMetal2 wide", (134, 0), 5.0, 50.0, 5.0)]


def violations(shapes, rule, dbu):
    # the parts wider than the rule's width survive an opening by half of it
    half = round(rule.wider_um / dbu / 2)
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return []

    # a run counts where the facing edges overlap by more than the rule's run
    space = round(rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1
    # the wide parts lie on the shapes themselves, so no edge may shield another
    pairs = wide.separation_check(shapes, space, False, db.Metrics.Projection, None, run, None, False)
    return [pair for pair in pairs.each() if pair.distance() < space]


def check(path, name=None):
    dbu, shapes = read_layers(path, {rule.layer for rule in RULES}, name)
    if all(region.is_empty() for region in shapes.values()):
        raise LayoutError(f"{path} holds no metal")
    found = {rule.name: [(pair.bbox(), pair.distance() * dbu) for pair in violations(shapes[rule.layer], rule, dbu)]
             for rule in RULES}
    return found, dbu


def report(found, dbu):
    count = 0
    for rule in RULES:
        for box, distance in found[rule.name]:
            count += 1
            print(f"{rule.name}: {distance:.3f} um, under {rule.space_um:g} um, at "
                  f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")
    print(f"wide_metal_violations = {count}")
    return 0 if count == 0 else 1


def main(arguments):
    return command(arguments, __doc__, check, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
