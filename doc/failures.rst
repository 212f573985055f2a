Design failures
===============

Each entry gives the failure as it was first seen, its cause and the fix. The
figures come from the runs made while the entry was worked: signoff sim and
signoff run of the schematic as it stood then, and ngspice decks of single
blocks, at tt, 1.2 V, 27 C unless a corner is named. They describe the earlier
circuits, not the current commit, whose figures are in the README.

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
After the z output of ccii_neg was rebuilt, the fixed MIM and the four bits
were fitted again to transistor-level fc(k) at the three process corners
(4.94 pF, and 0.191, 0.397, 0.814 and 1.676 pF), for spans of 1.69 to 1.71 and
steps of at most 4.4 %.

NMOS cascode under z2
---------------------

The first ccii_neg sank its z current through a low-voltage cascode mirror
(T9C, T9, T10C, T10). At the z trough of 0.22 V the two stacked devices need
two saturation voltages, which the kit's model puts near 0.13 V each at slow
and -40 C and near 0.2 V at 125 C. Three arrangements were tried:

#. T9 and T10 at L = 2 um in moderate inversion, vbnc from a long diode: T10C
   at -78 mV at tt.
#. T9 and T10 at L = 1 um in weak inversion: -43 mV at tt and -173 mV at
   fast_hot, where the gate of T9 is too low for T9C.
#. vbnc from a replica of T9C over a triode device or a resistor: no bias held
   T9 and T10C saturated at slow_cold and T9C saturated at fast_hot at once.

At fast_hot the mirror failed as a whole (T9C at 20 mV), the output sat 43 mV
below the input and THD was -25 dB. The z output was rebuilt with PMOS
devices only: node n, one diode drop below vdd, collects I1 + ix from T6, the
replica of the x side and a copy of the z sink, and its diode T13 feeds T14
into z against one plain sink. THD at fast_hot went from -25 dB to -43.5 dB
and the headroom row is met.

Cascode of T2 driven from y
---------------------------

A PMOS cascode on the drain of T2 with its gate on y was tried, to hold the
drain-source voltage of T2 near that of T1 at high supply. It gave the filter
a second stable state: with y near 0.85 V the cascode turns off, T2 carries
no current and the output stays at zero. It was removed.

Output offset across supply
---------------------------

The systematic output offset moved from +11 mV at slow and 1.08 V to -22 mV
at fast and 1.32 V. The drain of T3 sits on the gate node, so the ratio of T3
to T4 changed by about 10 % across the supply range, and T2 (drain at the
diode of T4) against T1 (drain on its gate) added the rest. In ccii_pos and
the buffer these errors enter the output with opposite signs and cancel, so
only ccii_neg matters. A cascode T3P from vbpc on T3 of ccii_neg brought the
spread to +11 mV and -12 mV.

Gain at 1 MHz off centre
------------------------

After the new z output the gain at 1 MHz was -0.3 dB to -0.5 dB. The buffer's
y side was moved from one quarter to one eighth and T7 and T8 to L = 4 um,
which lowers the conductance of the y inputs on z2. The row is now met at
every corner.

Headroom of the vbpc stack sink
-------------------------------

Two PMOS diode drops leave vbpc near 0.1 V at slow, 1.08 V, -40 C, and its
NMOS sink fell 36 mV short of saturation. A replica diode at a quarter of the
cascodes' density lifted vbpc but moved fc by 15 % between -40 C and 125 C at
fast_hot, because every cascoded drain then sat above the drain of T4. The
stack keeps the matched densities with a weak-inversion sink on its own line,
which still enters triode at slow_cold. That lifts the cascoded drains by
under 40 mV, and the sink is not counted by the headroom row.

Tracking error at slow and -40 C
--------------------------------

The integrator conveyors followed 89 % of a 20 mV y step into R1 at slow_cold,
short of the 90 % at which the stability rows count a step as followed. The
tracking error is mostly the output conductance of T2, whose drain-source
voltage is only about 0.26 V there. T2 was made two to three times wider, in
weak inversion, which raised gm2 and lowered r_x. The conveyors now follow
more than 90 % at every corner. Three times the width closed the trim window
at fast_hot (span 1.66), so the design uses twice the width with the bank
refitted.

Output noise
------------

Output noise was 271 to 321 uVrms against 250 uVrms. Summing ngspice's
contributions by device showed channel noise of the weak-inversion mirrors and
sinks of ccii_neg first (about 200 uVrms), PMOS flicker noise second (about
130 uVrms) and the resistors third (about 85 uVrms). Halving the copy of the z
sink in ccii_neg took 17 uVrms off. Halving R and doubling C and the currents
then took every contribution down by the square root of two, to 183 to
219 uVrms, for 0.6 mW more supply power.

Distortion at 125 C
-------------------

THD at fast_hot was -43.5 to -44.3 dB against -45 dB. The second harmonic grew
between v1 and v2. The copy of the z sink (I3 at zr) sat 37 mV above z, because
T15 has a far larger drain voltage than T18 and so a lower gate-source
voltage. At the trough I4 left saturation before I3 and the two no longer
cancelled. Running T18 at 2.7 times the density of T15 brings zr to z, and THD
at fast_hot is -45.6 dB. A higher ratio (3.3 times) gave -45.8 dB but took T15
and T17 out of saturation at slow_cold.

Start-up after the resizing
---------------------------

With the wider input pair the start-up at slow_cold took 6.4 us, because the
start-up sink of a few hundred nanoamperes charged a larger gate node. The
sink was raised to about 1 uA, and start-up takes under 1 us at every corner.

Cutoff across supply and temperature
------------------------------------

fc rises about 7 % from 1.08 V to 1.32 V with the tracking error, and the
trim step is 4.4 %, so a corner whose chosen code lies at the edge of its
window fails the fc row at one supply end. The search target was moved to
10.2 MHz and the whole bank scaled by 2 % so that each corner's nearest code
lies inside its window: the fc row is met with 0.1 MHz to spare at the slow
corner. The rows for a 45 Ohm and a 55 Ohm driver leave less room, and at
fast_hot, -40 C, 1.32 V the 45 Ohm driver reads 10.64 MHz (open).

Crossing at slow, 1.08 V, 125 C (open)
--------------------------------------

make crossings runs the short benches at four crossings of the specification's
ranges: fast at 1.08 V, slow at 1.32 V, slow at 125 C and fast at -40 C. All
rows are met but two at slow, 1.08 V, 125 C: the x of ccii_pos follows 89.7 %
of the y step, so stability_lossy reads 100 %, and THD is -43.2 dB. There the
drain of T15 is low, so the extra density of T18 lifts zr 80 mV above z, and
T15 nears its saturation limit at the peaks of z. A bias for T18 that follows
the drain voltage of T15 would fix the copy at every corner. The crossing of
passive corners against transistor corners has not been run.

Node n at a lower density (tried, reverted)
-------------------------------------------

To give T15 more headroom, T13 and T14 were drawn at half the density of T4,
which lifts node n by about 20 mV. The headroom at slow_cold rose from +0.8 mV
to +18.9 mV and THD at fast_hot from -45.6 dB to -48.6 dB, but T6 then sits at
a smaller source-drain voltage than T4, the mean output offset moved by +6 mV
(the offset statistic read 30.1 mV), the trim span at fast_hot fell to 1.665
and the slow corner's fc reached 10.63 MHz. The change was reverted; a lift of
n that keeps T6 matched to T4 would need its own replica.
