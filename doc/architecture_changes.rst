Changes to the architecture
===========================

The first transistor-level cut departs from the architecture in the points
below. Each was forced by a simulation of the kit's devices, and each is
recorded with its failure in the failure log.

Device facts that drove the changes
-----------------------------------

The sg13_lv NMOS has a low output resistance at every length. At a drain
voltage of 0.35 V its Early voltage is about 1.8 V at L = 0.5 um, 3.2 V at
L = 2 um and 4 V at L = 4 um, and its intrinsic gain stays between 20 and 35.
The sg13_lv PMOS reaches 10 V at L = 2 um. The threshold also depends on the
finger width, so matched devices use equal fingers (10 um PMOS, 4 um input
NMOS, 8 um NMOS sinks) and set ratios by finger count.

Conveyor
--------

* The x side of both integrator conveyors runs at 80 uA instead of 120 uA.
  The signal current at 1 MHz is under 10 uA and reaches about 60 uA only for
  a full-scale tone near the cutoff.
* The y side runs at one eighth of the x side (10 uA) in the integrators and at
  one quarter (20 uA) in the buffer. T1 and T2 use L = 1 um for matching.
* In ccii_pos the z sink I2 is not cascoded. It is matched to the x sink I1 and
  both sit at the signal level, so the conductance of I1 (about 37 uS), which
  the loop copies into z1 as g v2, is cancelled by that of I2, g v1. A
  cascoded I2 would leave a gain error of R1 g, about 7 %.
* In ccii_neg the z source is no longer a PMOS current source on its own bias
  line. A replica of T2 and I1 (T2R, I1R), driven from the same gate node,
  feeds a PMOS mirror (T11, T12 with cascode T12C) that sources into z. The
  conductance of the x sink then appears at z in both branches and cancels,
  the z current is I1 - (I1 + ix) with no bias-line ratio in it, and no
  current reaches z while the conveyor is off.
* The z sink of ccii_neg is a low-voltage cascode mirror (T9C, T9, T10C, T10).
* Each conveyor has a start-up sink of a few hundred nanoamperes on the drain
  of T4 (and of T11 in ccii_neg). It turns the PMOS mirror on from the
  zero-current state. It adds the same small current to every mirror output,
  so the y currents still cancel and z sees only the start-up current itself.
* The buffer compensation capacitor (1.35 pF MIM) is connected from the T1 and
  T2 gate node to y, not to vss, so z2 carries none of its current.

Tracking error and DC gain
--------------------------

With this NMOS each conveyor tracks with an error of about 5 %, set by the
output conductances of T2 and T3 against gm2. The DC gain is
(1 - e3)(1 + 1.41 e2 - R2 g_x2)/(1 - e1), so the buffer's error cancels that of
ccii_pos, and the x sink of ccii_neg (left in the loop or cancelled by the
replica) sets the remainder. With the replica the typical DC gain is
+0.13 dB.

Trim
----

The bank keeps the binary code. The fixed MIM is 4.92 pF and the bits are
0.198, 0.397, 0.794 and 1.588 pF (1.5 fF/um^2). No phase-lead resistor is
fitted in this cut. The typical code at 27 C and 1.2 V is 6 to 7.

Bias
----

The bench current enters an NMOS diode, is mirrored four times into a PMOS
diode (vbp) and back into a 40 uA NMOS diode (vbn), which is the line of every
NMOS sink. vbpc comes from a stack of two PMOS diodes at the density of T4 and
of the cascodes, so the cascoded mirror outputs sit at the drain voltage of T4.
vbnc comes from a long NMOS diode fed from vbp.

Signal levels and ports
-----------------------

The common mode stays at 0.32 V and the port table is unchanged. The trim is
chosen with the 50 Ohm bench source, and a driver of lower impedance must add
series resistance to make up 50 Ohm.
