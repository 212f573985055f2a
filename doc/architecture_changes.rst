Changes to the architecture
===========================

The transistor-level design departs from the architecture in the points below.
Each was forced by a simulation of the kit's devices, and the failure behind
it is kept in the failure log.

Device facts that drove the changes
-----------------------------------

The sg13_lv NMOS has a low output resistance at every length. At a drain
voltage of 0.35 V its Early voltage is about 1.8 V at L = 0.5 um, 3.2 V at
L = 2 um and 4 V at L = 4 um, and its intrinsic gain stays between 20 and 35.
The sg13_lv PMOS reaches 10 V at L = 2 um. The threshold also depends on the
finger width, so matched devices use equal fingers (10 um PMOS, 4 um input
NMOS, 8 um NMOS sinks) and set ratios by finger count.

Values and currents
-------------------

R1 and R2 are 1 kOhm and Rq is 0.67 kOhm (rppd, 4 um wide), and the trim bank
holds twice the capacitance of the architecture. The x side of both integrator
conveyors runs at 160 uA. With the current per unit of capacitance held, the
output noise of every current source and of the resistors falls by the square
root of two against R = 2 kOhm, and the noise row is met. The buffer keeps an
x side of 80 uA. Supply power at typical is 1.66 mW.

Conveyor
--------

* The y side runs at one eighth of the x side in every conveyor. T1 and T2 use
  L = 1 um, and T2 runs at 1.25 uA/um (0.63 uA/um in the buffer), in weak
  inversion for a higher gm and a lower r_x at 1.08 V.
* The NMOS sinks on vbn, and T7 and T8, run in weak inversion (5 uA for each
  8 um finger at L = 2 um), so that a sink at the signal trough of 0.22 V stays
  saturated at 125 C. T7 and T8 use L = 4 um for a lower y conductance.
* In ccii_pos the z sink I2 is not cascoded. It is matched to the x sink I1 and
  both sit at the signal level, so the conductance of I1, which the loop copies
  into z1 as g v2, is cancelled by that of I2, g v1.
* ccii_neg has no NMOS mirror under z. No cascoded NMOS sink can hold its
  saturation at a z trough of 0.22 V from -40 C to 125 C. Instead the PMOS
  mirror output T6 (I1 + ix) feeds node n, one PMOS diode drop below vdd. Node
  n also carries two NMOS branches: a replica of T2 and I1 (T2R, I1R, driven
  from the T1 and T2 gate node) and a copy of the z sink (T15 and I3, 80 uA,
  driven from z lifted by one gate drop through T17 to T21). The PMOS diode
  T13 on n then carries I3 - ix, which T14 with its cascode T14C sources into
  z against the plain sink I4. The x sink conductance and the z sink
  conductance both cancel at z, and only one uncascoded NMOS sits under z.
  I3 and I4 are half the x side. At 10 MHz and 200 mVpp T13 keeps 27 uA or
  more, so ix never turns the z branch off. The lower current halves their
  noise.
* T15 runs at 0.31 uA/um, deep in weak inversion, for the headroom of its
  drain at 1.08 V. T18 runs at 2.7 times the density of T15, so that zr stays
  at the level of z although T15 has the larger drain voltage. I3 and I4 then
  leave saturation together at the trough at 125 C, which keeps THD at
  fast_hot under -45 dB.
* T3 of ccii_neg drains straight into the gate node, so its source-drain
  voltage differs from T4's by up to 0.4 V at 1.32 V. The PMOS mirror of
  ccii_neg (T3 to T6) therefore runs at L = 0.5 um for a higher Early voltage,
  and at 0.83 uA/um, which lowers the drain of T4 and T2 towards the gate
  node. A cascode on T3 cannot be saturated at 1.08 V, because the gate node
  then rises above the drain of T4. In ccii_pos and the buffer the same error
  appears with opposite signs at the output and cancels, so they keep the
  plain T3 at L = 0.26 um.
* The z sinks of ccii_neg (I3, I4 and T19) run at half the density of the vbn
  sinks, on a gate line vbz of their own (T22 copies T20 into the diode T23).
  They then keep saturation at the trough of z at 125 C. The line's noise
  reaches z through I3 and I4 alike and cancels there.
* The buffer's T1 is a quarter wider than an eighth of T2. Its x then sits
  about 8 mV below y, which centres the output offset of the filter at tt.
* Each conveyor has a start-up sink of about 1 uA on the drain of T4. It turns
  the PMOS mirror on from the zero-current state. It adds the same small
  current to every mirror output, so the y currents still cancel and z sees
  only the start-up current itself.
* The buffer compensation capacitor (1.35 pF MIM) is connected from the T1 and
  T2 gate node to y, not to vss, so z2 carries none of its current.

Tracking error and DC gain
--------------------------

With this NMOS each conveyor tracks with an error of about 5 %, set by the
output conductances of T2 and T3 against gm2. The DC gain is
(1 - e3)(1 + 1.46 e2 - R2 g_x2)/(1 - e1), so the buffer's error cancels that of
ccii_pos, and the x sink of ccii_neg (cancelled by the replica) sets the
remainder. The y-input and sink conductances left on z2 set the rest. In the
sign-off run of the schematic the gain at 1 MHz lies between -0.28 dB and
+0.19 dB over the corners.

The tracking error also falls as the supply rises, because the drain voltage
of T2 follows the supply. fc therefore rises 5 % to 7 % from 1.08 V to 1.32 V
at a fixed code, and the spread over the supply and temperature ranges is
7 % to 8 %, which leaves little room beside a trim step of 4.4 %. The trim
search aims at 10.15 MHz, and the bank is placed so that the spread of every
corner lies inside 9.4 MHz to 10.6 MHz.

Trim
----

The bank keeps the binary code, built for the drawn core from MIM units in one
array. The fixed part is 25 units of 14.46 um (22.66 least bits, 7.8 pF), and
bit k is 2^k units of its own side (15.19, 15.25, 15.34 and 15.56 um),
weights of 1 : 2.015 : 4.08 : 8.39. Each bit exceeds twice the one below by
about the largest step, so the code steps are an even fraction of the total;
the upper bits are a little lighter than that because the wiring of the bit
nodes adds to them in the drawn core. Units of one bit match each other, and
the two banks share every unit size, so C1 and C2 track at every code.
design/trim_bank.py writes both banks, and the layout reads the same counts and
sides. C2 is its own cell (trim_bank_grounded) with vss on the bottom plates
and v2 and the bit nodes on the top plates, because a unit's bottom plate
carries 3.72 fF to the substrate and its top plate 2.16 fF. No phase-lead
resistor is fitted. The code at 27 C and 1.2 V is 3 at slow, 8 at typical and
14 at fast on the extracted core. On that core the largest step is 4.49 % at slow and the
span 1.668 at fast (failure log).

R1 and R2 are three units of one rppd strip (4 um by 4.89 um, 335 Ohm) and Rq
is two, so the resistors match in one interdigitated row. Rq is therefore two
thirds of R1 (0.683 before), which lowers Q by 2.4 % and moves fc by about
-2.5 %, which the bank takes up.

Bias
----

vbpc comes from a stack of two PMOS diodes at the density of T4 and of the
cascodes, so the cascoded mirror outputs sit at the drain voltage of T4. The
stack is sunk by a weak-inversion NMOS on a line of its own (XP4, XN2). Every
PMOS cascode and the lower diode of the stack (XP3) sit in wells of their own tied
to their sources. Without body effect their gate drop is lower, vbpc lies
near 0.15 V at 1.08 V and -40 C, and the sink keeps 22 mV of headroom. A
lower-density replica was tried first: at a quarter of the cascodes' density
it kept the sink saturated but moved fc by up to 15 % between -40 C and
125 C at the fast corner, because the cascoded drains no longer matched the
drain of T4. The NMOS cascode line vbnc of the plan is not needed and is
removed from every port list.

Signal levels and ports
-----------------------

The common mode stays at 0.32 V and the port table is unchanged. The trim is
chosen with the 50 Ohm bench source. The driver must be 50 Ohm within 10 %,
and a driver of lower impedance must add series resistance.
