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

* The x side of all three conveyors runs at 80 uA instead of 120 uA. The
  signal current at 1 MHz is under 10 uA and reaches about 60 uA only for a
  full-scale tone near the cutoff.
* The y side runs at one eighth of the x side (10 uA) in every conveyor. T1
  and T2 use L = 1 um for matching.
* The NMOS sinks on vbn, and T7 and T8, run in weak inversion (5 uA for each
  8 um finger at L = 2 um), so that a sink at the signal trough of 0.22 V stays
  saturated at 125 C. T7 and T8 use L = 4 um for a lower y conductance.
* In ccii_pos the z sink I2 is not cascoded. It is matched to the x sink I1 and
  both sit at the signal level, so the conductance of I1, which the loop copies
  into z1 as g v2, is cancelled by that of I2, g v1. A cascoded I2 would leave
  a gain error of R1 g, about 7 %.
* ccii_neg has no NMOS mirror under z. No cascoded NMOS sink can hold its
  saturation at a z trough of 0.22 V from -40 C to 125 C. Instead the PMOS
  mirror output T6 (I1 + ix) feeds node n, one PMOS diode drop below vdd. Node n
  also carries two NMOS branches: a replica of T2 and I1 (T2R, I1R, driven from
  the T1 and T2 gate node) and a copy of the z sink (T15, I3, driven from z
  lifted by one gate drop through T17, T18 and T19). The PMOS diode T13 on n
  then carries I3 - ix, which T14 with its cascode T14C sources into z against
  the plain sink I4. The x sink conductance and the z sink conductance both
  cancel at z, and only one uncascoded NMOS sits under z.
* T3 of ccii_neg has a cascode T3P from vbpc, so its drain sits at the drain
  voltage of T4 wherever the headroom allows. Without it the ratio of T3 to T4
  moves by about 10 % between 1.08 V and 1.32 V, which moved the output offset
  by 30 mV at 125 C. In ccii_pos and the buffer the same error appears with
  opposite signs at the output and cancels, so they keep the plain T3.
* Each conveyor has a start-up sink of a few hundred nanoamperes on the drain
  of T4. It turns the PMOS mirror on from the zero-current state. It adds the
  same small current to every mirror output, so the y currents still cancel
  and z sees only the start-up current itself.
* The buffer compensation capacitor (1.35 pF MIM) is connected from the T1 and
  T2 gate node to y, not to vss, so z2 carries none of its current.

Tracking error and DC gain
--------------------------

With this NMOS each conveyor tracks with an error of about 5 %, set by the
output conductances of T2 and T3 against gm2. The DC gain is
(1 - e3)(1 + 1.41 e2 - R2 g_x2)/(1 - e1), so the buffer's error cancels that of
ccii_pos, and the x sink of ccii_neg (left in the loop or cancelled by the
replica) sets the remainder. The y-input and sink conductances left on z2 set the
rest. In the sign-off run of the schematic the gain at 1 MHz lies between
-0.39 dB and +0.17 dB over the corners.

Trim
----

The bank keeps the binary code. The fixed MIM is 4.94 pF and the bits are
0.191, 0.397, 0.814 and 1.676 pF (1.5 fF/um^2), weights of 1 : 2.08 : 4.26 :
8.77. They were set from transistor-level fc(k) at the three process corners,
because the conveyors' poles make the first steps smaller than the mean step.
No phase-lead resistor is fitted in this cut. The code at 27 C and 1.2 V is
0 at slow, 6 at typical and 13 at fast, with the search aimed at 10.15 MHz.

Bias
----

The bench current enters an NMOS diode, is mirrored four times into a PMOS
diode (vbp) and back into a 40 uA NMOS diode (vbn), which is the line of every
NMOS sink. vbpc comes from a stack of two PMOS diodes at the density of T4 and of the
cascodes, so the cascoded mirror outputs sit at the drain voltage of T4. The
stack is sunk by a weak-inversion NMOS on a line of its own (XP4, XN2). At
1.08 V and -40 C the two diode drops leave vbpc under 0.1 V and this sink
enters triode. The stack current then falls and the cascoded drains rise by
under 40 mV, which was preferred to a lower-density replica: one at a quarter
of the cascodes' density kept the sink saturated but moved fc by up to 15 %
between -40 C and 125 C at the fast corner. The NMOS cascode line vbnc of the
plan is not needed and is removed from every port list.

Signal levels and ports
-----------------------

The common mode stays at 0.32 V and the port table is unchanged. The trim is
chosen with the 50 Ohm bench source, and a driver of lower impedance must add
series resistance to make up 50 Ohm.
