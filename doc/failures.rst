Design failures
===============

Each entry gives the failure as it was first seen, its cause and the fix. The
figures come from ngspice runs of the schematic at tt, 1.2 V, 27 C unless a
corner is named.

Tracking error of 10 % in the first conveyor
--------------------------------------------

The first ccii_pos (T1 and T2 at L = 0.5 um, 120 uA) gave v_x/v_y = 0.90 into
2 kOhm. The cause is the sg13_lv NMOS, whose Early voltage is 1.8 V at
L = 0.5 um and only 3 to 4 V at L = 2 to 4 um. The error is close to
g_ds2/g_m2 + g_ds3/g_m1, the output conductances of T2 and of T3 (whose drain
follows y) against the input pair. Longer input devices, a skewed T3 and a
lower y ratio each moved it by under 1 %. The error is kept, and the loop is
arranged so that the three conveyors' errors cancel in the DC gain (see the
entry on the x sinks). T1 and T2 now use L = 1 um for matching.

Finger width changes the current of a matched pair
--------------------------------------------------

A mirror drawn as one 20 um finger against sixteen 10 um fingers carried a
third of its intended current. The kit's model shifts the threshold with the
finger width and is fitted only up to 10 um fingers. Every matched group now
uses one finger width and sets its ratio by the finger count.

Conductance of the long NMOS sinks
----------------------------------

A 120 uA sink at L = 2 um has an output conductance of about 50 uS at 0.32 V.
At the x node of ccii_neg it enters the DC gain with the weight
(R1/Rq) R2, and at the x node of ccii_pos with R1, for errors of several
percent each. In ccii_pos the z sink is now an uncascoded copy of the x sink,
so the two conductances cancel at z1. In ccii_neg a replica of T2 and I1 feeds
the z source, so the conductance cancels at z2. Removing the replica instead
moved the typical DC gain from +0.31 dB to -0.71 dB, which shows the size of
the term.

Start-up current into the gate node
-----------------------------------

The first start-up source injected 0.5 uA into the T1 and T2 gate node. It
flows through T1 only, so T1 ran 5 % above one eighth of T2 and each conveyor
showed about +9 mV between x and y, -11 mV at the filter output. The start-up
device is now a sink of a few hundred nanoamperes on the drain of T4, which
every mirror output copies, and the typical output offset fell to +2 mV.

Slow output buffer
------------------

The buffer at 40 uA with a 2.4 pF compensation capacitor had a bandwidth of
64 MHz and added about 3 ns of delay to the filter, which lowered the cutoff
and raised Q. Its x side now runs at 80 uA with the input pair in weak
inversion and a 1.35 pF capacitor, for 87 MHz and no peaking with an 8 pF y
source.

Cutoff and trim window of the first bank
----------------------------------------

The first bank (6.1 pF fixed, 0.27 pF least bit) gave 8.2 MHz at code 7 and a
first step of 4.74 %, above the specification's 4.5 %. The conveyors' poles
make the first steps smaller than the average step, which opens the window.
The bank was scaled to 4.92 pF fixed and 0.198 pF for the least bit, which
gives 10.0 MHz at code 7, a largest step of 4.34 % and a span of 1.680 at tt.

Headroom of the ccii_neg z sink (open)
--------------------------------------

The low-voltage cascode mirror that sinks at z2 leaves saturation at the
trough of the 200 mVpp swing. Three arrangements were tried:

#. T9 and T10 at L = 2 um in moderate inversion, vbnc from a long diode: T10C
   at -78 mV at tt.
#. T9 and T10 at L = 1 um in weak inversion, vbnc from a 2 um or 4 um diode:
   -43 mV at tt, -69 mV at slow_cold (the vbpc sink of the bias tree) and
   -173 mV at fast_hot, where the gate of T9 is too low for T9C.
#. The same with vbnc from a replica of T9C over a triode device: -104 mV at
   tt and -236 mV at fast_hot.

The second arrangement set the output 43 mV below the input at fast_hot,
because T9C left saturation and T9 and T10 no longer matched. The first
arrangement, at 22 mV, is kept. The headroom row stays open. The remedy under
consideration is to drop the common mode, or to sink z2 with a folded PMOS
branch so that no NMOS cascode sits under the z trough.

Distortion at 1 MHz (open)
--------------------------

THD at 1 MHz and 200 mVpp is -40.7 dB at tt against -45 dB. The second
harmonic dominates and grows from v1 (-45 dB) to v2 (-39.6 dB), so it comes
from the tracking error of the conveyors, which changes with the drain
voltage of T2 across the swing. The row stays open.

Noise and offset (open)
-----------------------

Output noise is 293 uVrms at tt against 250 uVrms, and the offset statistic
over 30 seeds is 27.3 mV against 25 mV. Neither has been broken down by
device yet. Both rows stay open.
