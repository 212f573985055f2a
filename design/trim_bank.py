"""Writes circuits/trim_bank.spice: the fixed part and the four bits as MIM units."""
import math
import sys
from pathlib import Path

FIXED_UNITS = 25
LSB_SIDE_UM = 15.19

# The fixed units are a little smaller than the least bit's, which sets the
# fixed part to 23.7 least bits while every unit keeps its own site.
FIXED_WEIGHT = 23.7

# Each bit exceeds twice the one below by the largest step, so every code step
# is about the same fraction of the total and the span grows for a given step.
# The upper bits are trimmed for the wiring on the bit nodes of the drawn core.
BIT_WEIGHTS = (1.0, 2.035, 4.097, 8.45)
SWITCHES = ((20, 2), (40, 4), (80, 8), (140, 14))


def side(bit):
    return round(LSB_SIDE_UM * math.sqrt(BIT_WEIGHTS[bit] / 2**bit), 2)


FIXED_SIDE_UM = round(LSB_SIDE_UM * math.sqrt(FIXED_WEIGHT / FIXED_UNITS), 2)


def netlist():
    lines = ["* trim_bank: fixed mim and four mim bits with nmos switches, written by design/trim_bank.py", "",
             ".subckt trim_bank common switched t3 t2 t1 t0 vss", "",
             "* each switch keeps R_on C under 1 % of 1/(2 pi 10 MHz) at slow, 1.08 V, -40 C", "",
             f"* fixed part, {FIXED_UNITS} units of {FIXED_WEIGHT / FIXED_UNITS:.3f} least bit"]
    lines += [f"XC0_{unit} common switched cap_cmim w={FIXED_SIDE_UM}u l={FIXED_SIDE_UM}u"
              for unit in range(1, FIXED_UNITS + 1)]
    for bit, (width, fingers) in enumerate(SWITCHES):
        lines += ["", f"* bit {bit}"]
        lines += [f"XC{bit + 1}_{unit} common n{bit} cap_cmim w={side(bit)}u l={side(bit)}u"
                  for unit in range(1, 2**bit + 1)]
        lines.append(f"XS{bit} n{bit} t{bit} switched vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}")
    lines += ["", ".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent.parent / "circuits" / "trim_bank.spice"
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if target.read_text() == netlist() else 1)
    target.write_text(netlist())
