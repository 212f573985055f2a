"""Extracted wiring capacitance of chosen nets in a Magic netlist.

Usage: net_capacitance.py NETLIST.spice [--ground NET] NET...
"""
import re
import sys
from collections import defaultdict

SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)")


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"no capacitance in {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def couplings(lines):
    pairs = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: a capacitor needs two nodes and a value")
        first, second, value = words[1], words[2], farads(words[3])
        if value < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        pairs[first][second] += value
        pairs[second][first] += value
    if not pairs:
        raise NetlistError("the netlist holds no capacitor")
    return pairs


def summary(pairs, net, ground="vss"):
    if net not in pairs:
        raise NetlistError(f"no capacitor touches {net}")
    others = pairs[net]
    largest = max((name for name in others if name != ground), key=lambda name: others[name], default=None)
    return {"total": sum(others.values()), "ground": others.get(ground, 0.0),
            "largest": largest, "largest_value": others[largest] if largest else 0.0}


def main(arguments):
    ground = "vss"
    if "--ground" in arguments:
        index = arguments.index("--ground")
        if index + 1 >= len(arguments):
            print(__doc__.strip(), file=sys.stderr)
            return 2
        ground = arguments[index + 1]
        arguments = arguments[:index] + arguments[index + 2:]
    if len(arguments) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as netlist:
            pairs = couplings(netlist)
        rows = [(net, summary(pairs, net, ground)) for net in arguments[1:]]
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'net':24s} {'total fF':>9s} {'to ' + ground + ' fF':>10s}  largest other")
    for net, row in rows:
        other = f"{row['largest']} {row['largest_value'] * 1e15:.1f}" if row["largest"] else "none"
        print(f"{net:24s} {row['total'] * 1e15:9.1f} {row['ground'] * 1e15:10.1f}  {other}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
