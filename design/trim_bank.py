"""Writes circuits/trim_bank.spice and circuits/trim_bank_grounded.spice: the fixed part and the four bits as MIM units."""
import math
import sys
from pathlib import Path

FIXED_UNITS = 25
LSB_SIDE_UM = 15.19

# The fixed units are a little smaller than the least bit's, which sets the
# fixed part to 22.66 least bits while every unit keeps its own site.
FIXED_WEIGHT = 22.66

# Each bit exceeds twice the one below by the largest step, so every code step
# is about the same fraction of the total and the span grows for a given step.
# The upper bits are trimmed for the wiring on the bit nodes of the drawn core.
BIT_WEIGHTS = (1.0, 2.015, 4.08, 8.39)
SWITCHES = ((20, 2), (40, 4), (80, 8), (140, 14))

# A lone least-bit unit extracts 3.7 fF from its bottom plate (MINUS, Metal5)
# to the substrate and 2.2 fF from its top plate (PLUS), so each bank puts its
# driven or grounded node on the bottom plate. C1 has in on the switched side
# and keeps common on the top plate. C2 has vss as common and puts it on the
# bottom plate.
CELLS = {"trim_bank": "top", "trim_bank_grounded": "bottom"}


def side(bit):
    return round(LSB_SIDE_UM * math.sqrt(BIT_WEIGHTS[bit] / 2**bit), 2)


FIXED_SIDE_UM = round(LSB_SIDE_UM * math.sqrt(FIXED_WEIGHT / FIXED_UNITS), 2)


def netlist(cell="trim_bank"):
    def unit(name, node, unit_side):
        plates = ("common", node) if CELLS[cell] == "top" else (node, "common")
        return f"{name} {plates[0]} {plates[1]} cap_cmim w={unit_side}u l={unit_side}u"

    lines = [f"* {cell}: fixed mim and four mim bits with nmos switches, common on the {CELLS[cell]} plate,"
             " written by design/trim_bank.py", "",
             f".subckt {cell} common switched t3 t2 t1 t0 vss", "",
             "* each switch keeps R_on C under 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C", "",
             f"* fixed part, {FIXED_UNITS} units of {FIXED_WEIGHT / FIXED_UNITS:.3f} least bit"]
    lines += [unit(f"XC0_{index}", "switched", FIXED_SIDE_UM) for index in range(1, FIXED_UNITS + 1)]
    for bit, (width, fingers) in enumerate(SWITCHES):
        lines += ["", f"* bit {bit}"]
        lines += [unit(f"XC{bit + 1}_{index}", f"n{bit}", side(bit)) for index in range(1, 2**bit + 1)]
        lines.append(f"XS{bit} n{bit} t{bit} switched vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}")
    lines += ["", ".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent.parent / "circuits"
    targets = {cell: folder / f"{cell}.spice" for cell in CELLS}
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if all(target.read_text() == netlist(cell) for cell, target in targets.items()) else 1)
    for cell, target in targets.items():
        target.write_text(netlist(cell))
