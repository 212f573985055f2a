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

Headroom count that left devices out
------------------------------------

The headroom bench listed its devices by hand and left out the cascode T3P of
ccii_neg and the sink of the vbpc stack. Counted, they read -257 mV and
-44 mV at slow_cold. The bench now reads every transistor of the conveyors and
of the bias tree from the circuit files and prints each margin. Only the trim
banks' switches, which work in triode, and nothing else are left out.

The vbpc sink was short of headroom because the replica cascode XP3 carried
body effect. Every PMOS cascode (T5C, T6C, T14C) and XP3 now sit in wells of
their own tied to their sources, which lowers their gate drop by the body
effect and leaves the sink 22 mV of margin. T15 of ccii_neg was drawn twice as
wide, at 0.31 uA/um, and its margin rose from 1 mV to 16 mV. T18 was widened
with it to keep the ratio of densities.

T3P holds the drain of T3 at that of T4 only above about 1.2 V. At 1.08 V the
gate node rises to 0.92 V at the y peak, so T3 and T3P would need their common
node above 1.02 V, and no bias keeps both saturated. Taking T3P out was tried
three ways (schematic runs at the corner's code):

#. T3P left out: THD at fast_hot -40.5 dB against the row's -45 dB. The x-y
   offset of ccii_neg then grows with the supply, v1 and v2 sit 13 mV lower at
   fast, 1.32 V, 125 C, and the sinks under z1 and z2 compress the trough.
#. T3P left out and T1 of ccii_neg at 1/6.4 of T2's width, which lifts v1:
   THD -48.0 dB at fast_hot and -51.9 dB at slow, 1.08 V, 125 C, but the
   fixed-code spread of fc over the four supply and temperature points grew
   from 7.0 % to 8.6 % at tt and from 7.7 % to 9.1 % at slow, because the
   higher levels cut the drain-source voltage of T2 at 1.08 V.
#. As the second, with T2 and its replica of ccii_neg 1.5 times wider: THD
   -48.0 dB at fast_hot, spread 8.7 % at tt.

T3P is kept. The headroom row reads -214 mV in T3P and stays open. Every other
transistor keeps 15 mV or more. Where T3P leaves saturation during the swing
it costs THD: at the width of T3, slow_cold read -50.4 dB with it and -57 dB
without. At twice the density of T4 it distorts less there. THD then reads
-48.7 dB at slow_cold, -46.5 dB at fast_hot and -45.6 dB at slow, 1.08 V,
125 C, against -50.4 dB, -45.9 dB and -44.0 dB at the width of T3, and the
fixed-code spread of fc moves by under 0.3 %. A quarter of T3's width gave
-47.0 dB at the slow hot crossing but lowered fc by 1 % and widened its
spread to 7.8 % at tt. Three and six times T3's width did worse at the slow
hot crossing (-41.8 dB and -40.0 dB) and at fast_hot (-45.1 dB and -44.8 dB).

T7 and T8 of every conveyor were also drawn twice as wide, for more drain
headroom of T8 at the y trough at fast_hot. THD did not change (-40.7 dB
against -40.3 dB, with T3P left out), and the drain capacitance on z1 and z2
took the trim span at fast_hot from 1.674 to 1.648, so the change was
reverted.

Spread of the cutoff with the supply
------------------------------------

At a fixed code fc rises 4 % to 8 % from 1.08 V to 1.32 V, while temperature
moves it by 3 % or less. The breakdown bench (`make breakdown`) builds the
model of the filter from each conveyor's parameters at 1.08 V, then moves one
group of parameters at a time to its value at 1.32 V, at the corner's own
temperature. Shares in % of fc, with the circuits as kept:

.. list-table::
   :header-rows: 1

   * - Parameter group
     - ccii_pos tt
     - slow, -40 C
     - fast, 125 C
     - ccii_neg tt
     - slow, -40 C
     - fast, 125 C
   * - tracking error epsilon
     - +1.57
     - +1.69
     - +1.44
     - +1.49
     - +3.01
     - +1.20
   * - r_x
     - +0.80
     - +0.95
     - +0.78
     - -0.03
     - +0.37
     - -0.04
   * - current gain
     - +0.45
     - +0.57
     - +0.34
     - +0.49
     - +0.62
     - +0.19
   * - z port (r_z, c_z, g_z)
     - +0.27
     - +0.39
     - +0.17
     - +0.42
     - +0.43
     - +0.38
   * - y port (r_y, c_y, y current)
     - -0.88
     - -1.36
     - -0.49
     - -0.06
     - +0.64
     - -0.12
   * - x pole
     - -0.47
     - -0.53
     - -0.38
     - -0.17
     - -0.44
     - -0.09
   * - mirror pole
     - -0.19
     - -0.21
     - -0.16
     - -0.22
     - -0.21
     - -0.17

The buffer adds -0.1 % to -0.2 % and the banks' switches under 0.13 %. All
groups together move the model's fc by 3.3 %, 6.0 % and 2.9 %, where the
transistors move by 4.9 % (tt, 27 C), 7.9 % (slow, -40 C) and 4.3 % (fast,
125 C), so the model leaves a quarter to a third of the spread unexplained.
The tracking errors carry the largest share, ccii_neg's most of all at slow
and -40 C, where T3P of ccii_neg moves from deep triode at 1.08 V towards
saturation at 1.32 V. The epsilon of ccii_pos falls from 6.2 % to 4.9 % between 1.08 V and
1.32 V at tt, and follows gds2/gm2 + gds3/gm1: the drain of T2 sits one gate
drop of T4 below vdd, so its drain-source voltage runs from 0.34 V to 0.58 V
at tt, and gds2/gm2 falls from 4.4 % to 3.4 %. At slow and -40 C the
drain-source voltage is 0.25 V at 1.08 V.

Four changes were tried against the tracking error. The table gives the
fixed-code spread of fc over the four supply and temperature points at tt,
slow and fast (scratch runs of the filter at codes 5, 0 and 11):

.. list-table::
   :header-rows: 1

   * - Change
     - tt, %
     - slow, %
     - fast, %
   * - wells on the cascodes' sources, wider T15
     - 7.0
     - 8.1
     - 6.8
   * - as above with T3P at twice the density of T4 (kept)
     - 7.1
     - 8.0
     - 7.1
   * - T1 and T2 at L = 2 um, twice as wide
     - 22.8
     -
     -
   * - T2 of both integrators twice as wide
     - 8.7
     -
     -
   * - T2 of ccii_neg 1.5 times wider
     - 7.6
     - 8.4
     - 7.5
   * - PMOS mirrors 1.5 times wider (lower density, lower gate drop of T4)
     - 7.2
     - 8.0
     - 7.4

The longer input pair lowers the x poles and fc falls by 20 % with a strong
temperature dependence. The wider input pairs cut the supply spread at 27 C
(5.2 % to 4.6 % at tt) but lower the x poles, whose rise with temperature had
offset the +170 ppm/K of rppd, so the spread over the four points grew. The
lower-density mirror gains 25 mV of drain voltage for T2, too little to matter.
No change reached the 6.5 % aim. A supply-independent drain voltage for T2
needs a cascode on T2 with its own bias, for which the 1.08 V supply leaves no
room at the x peak, or a folded input stage, which is a change to the
architecture.

Trim bank re-centred
--------------------

With the code search aimed at 10.2 MHz the slow corner chose code 0, the end
of the bank. The fixed MIM was cut by 5.1 % and the bits by 2.4 %, both fitted
to transistor-level fc(k) at the three corners by a model fc = A / (C + Cx)^g
of each corner (fit error under 0.07 %). The search now aims at 10.15 MHz and
chooses codes 6, 1 and 12 at tt, slow_cold and fast_hot. The span is 1.673 to
1.710 and the largest step 4.38 %. The bank cannot do much better: the three
corners' fc at one code spans a ratio of 1.50, so the 16 codes leave only
about three codes of room, and a larger span costs a larger step.

Offset centred
--------------

The offset statistic read 25.0 mV of 25 mV after the changes above (mean
+7.4 mV, sigma 5.9 mV over 30 seeds). The offset bench now splits each seed's
offset into the conveyors' shares from their x-y offsets, z current errors
and y currents: ccii_pos -7.8 mV, ccii_neg +7.7 mV (sigma 5.2 mV) and buffer
+7.5 mV. The buffer's T1 was drawn a quarter wider, which moves its x-y offset
by about -9 mV without touching the internal nodes, and the statistic fell to
19.6 mV. The spread comes from ccii_neg, whose z current error (7.6 uA mean,
2.1 uA sigma) and x-y offset are correlated.

Cutoff under mismatch
---------------------

The trim search ran with the mismatch of the sample, so each part chose its
own code. It now runs on the corner's nominal models and the code is held.
With the code held at the typical corner's, fc over 30 seeds has a sigma of
1.8 %. With the typical code's fc at 10.09 MHz the mean plus 3 sigma read
10.63 MHz. In the final circuit the code's fc is 10.00 MHz and the row reads
9.49 MHz to 10.57 MHz, met only because the code lands there. The
breakdown bench, with the passives nominal, gives a sigma of 1.24 % from the
conveyors alone. The largest shares are the z port of ccii_neg (1.52 %), its
current gain (1.06 %), the z port of ccii_pos (0.81 %) and its current gain
(0.63 %): the cancellations of the sink conductances at z and the mirrors of
L = 0.26 um. Larger mirrors would lower the mirror poles, which the trim
window cannot spare. The passives were left nominal in this breakdown because
the model's reading of a resistor refuses the small asymmetry that the kit's
rppd shows under mismatch.

The same question was put to the transistors by switching the kit's mismatch
off (mm_ok=0) on every device but one group, over 12 seeds at tt (scratch runs
of the filter at code 6). The sigma of fc is 1.04 % from ccii_pos's PMOS
mirror (0.55 % from T4 and T6 alone), 0.86 % from ccii_neg's (0.69 % from T4
and T6), 0.52 % from ccii_neg's node n mirror (T13, T14), 0.30 % from the bias
tree and 0.29 % from the resistors and capacitors. Every other group gives
under 0.13 %. The mirrors carry the spread through the conveyors' current
gain: T4 and T6 at L = 0.26 um have a threshold sigma of 0.24 mV at 20 times
their current in gm/ID, about 0.5 % of current. A longer channel lowers the
mirror pole, twice the width at the same current gains only 15 %, and source
degeneration would take the drain voltage of T2 that the 1.08 V supply
cannot spare, so no change was made.

Cutoff window and the 55 Ohm driver
-----------------------------------

At tt the four supply and temperature points with both drivers span 0.94 to
1.03 of the code's fc at 27 C and 1.2 V, and 30 seeds span 0.95 to 1.06 of it.
Both rows then hold only for a code's fc between 10.00 MHz and 10.03 MHz. The
final circuit's code sits at 10.00 MHz, so the 55 Ohm row reads 9.398 MHz at
125 C and 1.08 V and stays open, while the mismatch row is met. Moving the
bank by 1 % would meet the first and miss the second.

Crossing at slow, 1.08 V, 125 C (second pass)
---------------------------------------------

The crossing is now judged by two rows of the project's own. THD reads
-45.6 dB with the narrower T3P (from -43.2 dB). x of ccii_pos follows 89.7 %
of the y step, so its overshoot reads 100 %. T2 of ccii_pos 1.25 and 1.5 times
wider follows 90.05 % and 90.28 %, but lowers fc by 0.4 % and 0.6 % at tt and
slow, which the 55 Ohm row cannot spare, so the row stays open.

Crossing at slow, 1.08 V, 125 C (third pass)
--------------------------------------------

The 10 % shortfall of x1 was split with operating points of ccii_pos alone at
slow, 1.08 V, 125 C, with a 20 mV step on y and x returned to 0.32 V through
1.2 kOhm (a scratch deck, not kept). Unloaded, x follows 93.0 %; loaded,
89.5 %. Two terms make up the unloaded 7 %. T2's drain sits on T4's diode and
stays put while x rises, which costs gds/gm of T2 (5.0 %). T3's drain is the
gate node, which rises with y while T4's drain stays put, which costs about
2 % through T1. The rest is r_x (about 47 Ohm) against R1. A cascode on T2 or
T3 has no headroom at 1.08 V (review of the conveyor rework, items 11 and 12),
so only longer devices are left.

A fourth attempt drew nothing and changed the schematic only: T1 and T2 at
1.5 um and 1.5 times wider, and T3 to T6 at 0.52 um. x1 then follows 91.5 % and
the row is met (signoff sim stability, slow_cold at 125 C, on the schematic),
but the larger gate area adds excess phase. In the schematic configuration at
slow_cold, peaking rises from 0.05 dB to 0.34 dB, fc at 125 C and 1.08 V falls
to 9.377 MHz (limit 9.4), the 55 Ohm row to 9.299 MHz and the span to 1.669.
It was not kept, and the row stays open. T1 and T2 at 2 um with the same width
move into moderate inversion and follow less (89.3 % in the operating point).

Passive corners crossed with transistor corners
-----------------------------------------------

`make crossings` now also runs the short benches with slow transistors and bcs
passives (1.08 V, -40 C) and with fast transistors and wcs passives (1.32 V,
125 C). The fast one meets every row (THD -46.8 dB, largest trim step
4.43 %). The slow one meets the fc row at 9.404 MHz to 10.195 MHz and the span
at 1.669, with almost nothing to spare, and misses the 55 Ohm row (9.268 MHz at
-40 C and 1.08 V). The miss is listed in signoff/pending. It has the same
cause as the 55 Ohm miss at tt: the spread over supply and temperature leaves
no room beside the trim step.

Binary bank of equal MIM units
------------------------------

For the drawn core every bank capacitor became a unit of one MIM array, first
with binary bits of 1, 2, 4 and 8 units (signoff sim fc at the three corners,
without mismatch). With 22 fixed units of 16 um the largest trim step was
4.86 % at slow (limit 4.5 %). With 24 fixed units of 15.3 um the span fell to
1.664 at fast (limit 1.6667). For a binary bank the span less one is fifteen
times the first step, so the two rows leave almost no window. Weighting the
bits as 1, 2.043, 4.174 and 8.527 of the least bit makes every code step about
the same fraction of the total, which adds span for the same step. Each bit
keeps its own unit (sides 15.19, 15.35, 15.52 and 15.68 um), so units of one
bit still match. With 24 fixed units the step was 4.56 % at slow. With 25
fixed units the span is 1.705, 1.715 and 1.676 and the step 4.30, 4.40 and
4.09 % at tt, slow and fast, which is kept (design/trim_bank.py writes the
bank).

Trim window of the extracted core
---------------------------------

The first extraction (25 fixed units, bits 1 : 2.043 : 4.174 : 8.527) lowered
the codes by one and narrowed the span to 1.641 at fast (1.676 on the
schematic), while the largest step at slow rose to 4.49 % (4.40 %). The
extraction adds about 350 fF to v2 and 275 fF to v1 (mostly to vss), which
does not follow the cap corner, and 90 fF to 125 fF to the bit nodes of C2,
which sit on v2 when their switch is closed and so make the upper bits of C2
heavier. Removing all wiring capacitance from the deck gave a span of 1.668 at
fast. The fixed units were made smaller than the least bit (23.7 least bits)
and the upper bits lighter (1 : 2.035 : 4.097 : 8.45): the span rose to 1.655
at fast and the largest step at slow was 4.46 %. A fit of both runs at each
corner (fc(k) as a power of the bank's capacitance, with a fixed parasitic and
a parasitic on each bit) finds no fixed part and bit weights that meet both
rows with more than 0.16 % to spare, because the fixed parasitic is a larger
share of the bank at fast (bcs) than at slow (wcs): the slow corner sets the
step and the fast corner the span.

A third try, from the fit's best point (23.2 least bits fixed, bits 1 : 2.035
: 4.129 : 8.483), gave a span of 1.666 at fast and a largest step of 4.58 % at
slow, so both rows were missed. The bank of the second try is kept: it meets
the step at every corner (4.46 % at slow) and covers the process corners with
codes 2, 7 and 13, two codes from each end, while the span row stays open at
1.655 at fast (signoff sim fc at 27 C and 1.2 V, extracted core).

Trim window and headroom breakdown
----------------------------------

The trim and headroom bench splits the trim window of the extracted core into
the model's contributions and reads the saturation margins of the integrator
conveyors over the full-scale 1 MHz swing. The figures below come from
make trim-headroom (signoff sim trim_headroom at tt, slow_cold and fast_hot,
without mismatch, extracted core, commit a7b6164). The trim figures are read
at the trim search's point, 27 C and 1.2 V, at every corner. Each "without" row
is the whole model with one contribution switched off, and each share is the
whole model less that row. The excess phase switches off the x, mirror and z
poles together, the z ports taking r_z, c_z and g_z. The step ratio is the
largest of the three corners' largest steps over the least of them.

===========================================  =======  ==============  =============  =========  ================  ===============  ==========
case                                         tt span  slow_cold span  fast_hot span  tt step %  slow_cold step %  fast_hot step %  step ratio
===========================================  =======  ==============  =============  =========  ================  ===============  ==========
transistors                                  1.6914   1.7088          1.6550         4.310      4.460             4.135            1.079
model, all                                   1.7543   1.7600          1.7332         4.691      4.797             4.484            1.070
model, MIM ratio alone                       1.6570   1.6570          1.6570         4.273      4.273             4.273            1.000
without conveyors' excess phase              1.7922   1.7737          1.8115         5.154      5.062             5.233            1.034
without x poles                              1.7633   1.7499          1.7736         4.911      4.860             4.924            1.013
without mirror poles                         1.7458   1.7392          1.7467         4.790      4.783             4.737            1.011
without z ports (r_z, c_z, g_z)              1.8137   1.8243          1.7822         4.938      5.098             4.665            1.093
without x inductance                         1.7157   1.7132          1.7137         4.600      4.608             4.545            1.014
without non-MIM capacitance on v1            1.7636   1.7640          1.7489         4.780      4.853             4.599            1.055
without non-MIM capacitance on v2            1.7974   1.8101          1.7647         4.852      5.014             4.583            1.094
without open bits' capacitance               1.7007   1.7128          1.6726         4.556      4.595             4.424            1.039
without other conveyor parameters and nodes  1.6821   1.6939          1.6595         4.320      4.422             4.149            1.066
===========================================  =======  ==============  =============  =========  ================  ===============  ==========

============================================  =======  ==============  =============  =========  ================  ===============
contribution                                  tt span  slow_cold span  fast_hot span  tt step %  slow_cold step %  fast_hot step %
============================================  =======  ==============  =============  =========  ================  ===============
share of conveyors' excess phase              -0.0379  -0.0137         -0.0782        -0.463     -0.264            -0.749
share of x poles                              -0.0091  +0.0102         -0.0404        -0.220     -0.063            -0.440
share of mirror poles                         +0.0085  +0.0208         -0.0134        -0.099     +0.014            -0.252
share of z ports (r_z, c_z, g_z)              -0.0594  -0.0642         -0.0490        -0.247     -0.301            -0.181
share of x inductance                         +0.0386  +0.0469         +0.0195        +0.091     +0.189            -0.061
share of non-MIM capacitance on v1            -0.0093  -0.0039         -0.0156        -0.089     -0.056            -0.115
share of non-MIM capacitance on v2            -0.0431  -0.0500         -0.0315        -0.161     -0.217            -0.099
share of open bits' capacitance               +0.0535  +0.0473         +0.0607        +0.136     +0.203            +0.061
share of other conveyor parameters and nodes  +0.0721  +0.0662         +0.0738        +0.371     +0.376            +0.335
============================================  =======  ==============  =============  =========  ================  ===============

The transistors give a step ratio of 1.079 and the whole model 1.070, while
the MIM ratio alone gives 1.000. Switching off the x poles, the mirror poles
or the x inductance alone brings the model's ratio to 1.011 to 1.014, the
open bits' capacitance to 1.039 and the non-MIM capacitance on v1 to 1.055.
Switching off the capacitance on v2 or the z ports raises it to 1.09. The ratio
is therefore set by the conveyors' x port dynamics and not by the non-MIM
capacitance alone. The x and mirror poles cut the largest step most at
fast_hot (by 0.44 and 0.25 points), where the smaller bcs MIM places every
code at a higher fc, and the x inductance raises it most at slow_cold (by 0.19
points). Note that the model overstates the
transistors' span by 0.05 to 0.08 and their step by 0.34 to 0.38 points, and
that the shares do not add up, so they guide a change but do not budget it.

The margins (vds - vdsat, mV) are read at each corner's own supply, at the
sample of the last period where y or x is at its peak or trough. T19 shares
its nets with I4 in the extraction and reads I4's margin.

tt at 1.2 V:

========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
device    -40 C y peak  -40 C y trough  -40 C x peak  -40 C x trough  125 C y peak  125 C y trough  125 C x peak  125 C x trough
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
pos T2    205.0         407.9           205.0         407.9           255.9         466.8           255.9         466.9
pos T3    262.9         490.1           262.9         490.1           298.0         537.9           298.0         538.0
pos T5C   349.1         350.8           349.1         350.8           455.3         458.0           455.3         458.0
pos T6C   227.4         414.4           227.4         414.4           258.7         448.1           258.7         448.1
pos I2    313.7         121.9           313.7         121.9           238.8         43.1            238.8         43.2
neg T2    217.7         407.8           217.7         407.9           253.2         447.2           253.2         447.2
neg T3    224.3         251.2           224.3         251.2           96.0          104.1           95.9          104.1
neg T3P   -79.9         120.7           -79.9         120.8           20.4          236.2           20.4          236.2
neg T5C   350.1         350.7           350.1         350.7           455.0         455.7           455.0         455.7
neg T14C  217.4         412.9           217.4         413.0           263.2         462.6           263.0         462.6
neg I3    358.8         165.0           358.8         165.0           300.7         103.5           300.7         103.5
neg I4    322.7         117.9           322.8         117.9           232.5         22.2            232.6         22.1
neg T19   322.7         117.9           322.8         117.9           232.5         22.2            232.6         22.1
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============

========================================  =====  =====
level                                     -40 C  125 C
========================================  =====  =====
pos y at its peak, V                      0.434  0.414
pos g at the y peak, V                    0.832  0.740
pos VGS1 at the y peak, mV                398.1  325.8
pos VGS1 with the body on the source, mV  351.8  275.2
pos body effect in VGS1, %                11.6   15.5
neg y at its peak, V                      0.425  0.420
neg g at the y peak, V                    0.819  0.743
neg VGS1 at the y peak, mV                393.9  322.4
neg VGS1 with the body on the source, mV  348.4  271.1
neg body effect in VGS1, %                11.5   15.9
========================================  =====  =====

slow_cold at 1.08 V:

========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
device    -40 C y peak  -40 C y trough  -40 C x peak  -40 C x trough  125 C y peak  125 C y trough  125 C x peak  125 C x trough
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
pos T2    34.0          244.1           34.0          244.1           76.8          293.1           76.8          293.1
pos T3    89.7          325.6           89.7          325.6           117.8         364.8           117.8         364.8
pos T5C   177.3         179.4           177.3         179.4           280.9         284.1           280.9         284.1
pos T6C   84.9          272.4           84.9          272.4           111.8         301.6           111.8         301.6
pos I2    318.1         124.2           318.1         124.2           245.8         48.6            245.8         48.6
neg T2    66.9          254.6           66.8          254.6           95.3          288.5           95.3          288.6
neg T3    115.1         268.9           115.1         268.9           86.0          130.9           85.9          130.9
neg T3P   -213.6        -51.3           -213.6        -51.3           -141.9        55.5            -141.9        55.5
neg T5C   179.9         180.3           179.9         180.3           283.1         283.6           283.0         283.6
neg T14C  59.2          261.6           59.1          261.6           98.4          303.6           98.4          303.7
neg I3    367.5         168.1           367.5         168.0           310.2         110.0           310.3         109.9
neg I4    344.6         131.3           344.7         131.3           258.3         41.1            258.3         41.1
neg T19   344.6         131.3           344.7         131.3           258.3         41.1            258.3         41.1
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============

========================================  =====  =====
level                                     -40 C  125 C
========================================  =====  =====
pos y at its peak, V                      0.454  0.438
pos g at the y peak, V                    0.889  0.803
pos VGS1 at the y peak, mV                434.9  364.9
pos VGS1 with the body on the source, mV  386.6  311.8
pos body effect in VGS1, %                11.1   14.6
neg y at its peak, V                      0.427  0.425
neg g at the y peak, V                    0.854  0.783
neg VGS1 at the y peak, mV                427.0  357.8
neg VGS1 with the body on the source, mV  381.2  305.9
neg body effect in VGS1, %                10.7   14.5
========================================  =====  =====

fast_hot at 1.32 V:

========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
device    -40 C y peak  -40 C y trough  -40 C x peak  -40 C x trough  125 C y peak  125 C y trough  125 C x peak  125 C x trough
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============
pos T2    372.7         573.6           372.6         573.6           433.7         641.0           433.7         641.0
pos T3    428.2         652.2           428.1         652.2           472.2         707.0           472.2         707.1
pos T5C   523.9         525.5           523.9         525.5           629.7         632.1           629.7         632.1
pos T6C   373.5         560.7           373.6         560.7           407.2         596.1           407.2         596.1
pos I2    311.6         120.1           311.6         120.1           233.2         38.7            233.2         38.7
neg T2    373.4         564.5           373.4         564.5           414.4         608.0           414.3         608.0
neg T3    214.5         222.4           214.5         222.4           69.9          75.7            69.9          75.7
neg T3P   90.5          299.3           90.4          299.3           200.8         416.4           200.8         416.5
neg T5C   524.0         524.7           524.0         524.7           627.5         628.1           627.5         628.2
neg T14C  374.4         567.2           374.4         567.3           426.1         621.2           426.0         621.3
neg I3    354.8         162.0           354.8         162.0           292.7         97.3            292.8         97.3
neg I4    308.2         106.6           308.2         106.5           211.9         6.0             211.9         6.0
neg T19   308.2         106.6           308.2         106.5           211.9         6.0             211.9         6.0
========  ============  ==============  ============  ==============  ============  ==============  ============  ==============

========================================  =====  =====
level                                     -40 C  125 C
========================================  =====  =====
pos y at its peak, V                      0.421  0.395
pos g at the y peak, V                    0.783  0.683
pos VGS1 at the y peak, mV                362.6  288.4
pos VGS1 with the body on the source, mV  318.0  240.2
pos body effect in VGS1, %                12.3   16.7
neg y at its peak, V                      0.424  0.416
neg g at the y peak, V                    0.783  0.704
neg VGS1 at the y peak, mV                358.4  287.6
neg VGS1 with the body on the source, mV  313.5  237.0
neg body effect in VGS1, %                12.5   17.6
========================================  =====  =====

The least margin is that of T3P in ccii_neg at slow_cold: -214 mV at the y
peak at -40 C, and it stays out of saturation at the trough (-51 mV) and at
the y peak at 125 C (-142 mV). The gate node of ccii_neg reaches 0.854 V
there, under the 0.86 V that the design review (Review of the conveyor
rework, item 11) gives for T3 and T3P saturated together, so that bound alone
does not saturate T3P. Apart from
T3P, the least margins are the z sinks I4 and T19 of ccii_neg at the trough
at 125 C (6.0 mV at fast_hot, 22 mV at tt, 41 mV at slow_cold) and T2 of
ccii_pos at the y peak at slow_cold and -40 C (34 mV). T1's body effect is
46 mV to 48 mV of VGS1 at slow_cold and -40 C, with the source at the y peak
(0.43 V to 0.45 V), which is 11 % to 12 % of VGS1 at every corner at -40 C
and 14 % to 18 % at 125 C. The x peaks and troughs fall on the y ones within
0.2 mV, because x follows y at 1 MHz. The bench and its table are kept as a
design tool, and no circuit was changed.

Wiring capacitance of v1 and v2
-------------------------------

C2 had vss on the top plates and v2 and its bit nodes on the bottom plates. A
lone least-bit unit, drawn by the kit's cell and extracted with the sign-off's
Magic commands, gives 3.72 fF from the bottom plate (MINUS, Metal5) to the
substrate, 2.16 fF from the top plate (PLUS, through Vmim to TopMetal1) and
1.18 fF between the plates. C2 became its own cell (trim_bank_grounded) with
vss on the bottom plates, and v2 and the bit nodes reach the channel tracks
through a TopMetal1 tab and a Metal5 pad. C1 keeps v1 on the top plates. Then
v2 was dropped on Metal4 straight from its bus beside the array to the
conveyors' channel (it ran to the west edge and down the side before), the
banks' Metal5 tracks were narrowed from 1.0 um to 0.5 um at the same pitch,
and the rows' top-plate straps from 6 um to 2 um.

The capacitance of each net below is the sum of the extraction's capacitors
on it, in fF, from the netlist of `signoff run signoff/filter_core.toml`
(`python3 layout/net_capacitance.py build/signoff/filter_core/netlists/filter_core.spice NET`).
The C2 bits are xintegrator_xc2_n0 to n3 and the C1 bits xlossy_xc1_n0 to n3.

.. list-table::
   :header-rows: 1

   * - Layout
     - v1 (to vss)
     - v2 (to vss)
     - C2 bits 0 to 3
     - C1 bits 0 to 3
   * - Before
     - 274.2 (127.6)
     - 346.3 (198.9)
     - 29.0, 61.2, 88.4, 123.6
     - 30.2, 40.6, 64.0, 100.6
   * - C2 on its bottom plates
     - 274.9 (107.3)
     - 301.6 (151.2)
     - 27.1, 56.7, 79.1, 99.2
     - 30.2, 40.6, 64.0, 100.5
   * - v2 drop, narrow tracks
     - 274.2 (109.3)
     - 279.8 (138.0)
     - 22.6, 46.5, 66.8, 90.2
     - 24.8, 34.7, 57.3, 95.2
   * - Narrow straps
     - 263.8 (109.3)
     - 277.3 (135.4)
     - 22.4, 46.2, 66.1, 89.1
     - 24.6, 34.2, 56.3, 93.1
   * - Refitted bank
     - 266.0 (108.9)
     - 279.8 (137.9)
     - 22.4, 46.2, 66.2, 89.2
     - 24.6, 34.1, 56.4, 92.8

Extractions of single blocks with the same commands put about 79 fF of each
of v1 and v2 inside the conveyors, and 17 fF of v1 and 35 fF of v2 in the
routes before the v2 drop. Most of the rest sits in the banks: the top plates' own 3.3 fF a unit, the adjacent
channel tracks, and the drain and source fingers of the switches (about 20 fF
from n3 to v2 in C2). Wider gaps between the units or between the rows of the
two banks changed v2 by under 3 fF. The coupling from v1 to v2 rose from
3.2 fF to 15.6 fF, because C2's top plates now face C1's across the gaps
between the banks' rows.

The cut hardly moved the trim. core_trim_span at fast was 1.6559, 1.6553,
1.6565 and 1.6564 over the four layouts, and the fc bench at each corner's
own point (`signoff sim signoff/conveyor_lowpass.toml fc --corner fast_hot
--at temp=125 --at vdd=1.32 -j 1 --samples 0`, and slow_cold at -40 C and
1.08 V) gave a span of 1.6556 at fast and a largest step of 4.43 % at slow
(4.15 % at fast), so the corners' largest steps differ by a factor of 1.068
(1.080 before). The bank was then refitted, three times, from the measured
steps of each code.

.. list-table::
   :header-rows: 1

   * - Bank (fixed; bits 1 to 3)
     - Span, fast_hot
     - Step, fast_hot
     - Span, slow_cold
     - Step, slow_cold
   * - 23.7; 2.035, 4.097, 8.45
     - 1.6556
     - 4.15 %
     - 1.7106
     - 4.43 %
   * - 22.95; 2.015, 4.08, 8.41
     - 1.6638
     - 4.18 %
     - 1.7254
     - 4.47 %
   * - 22.75; 2.015, 4.08, 8.39
     - 1.6662
     - 4.17 %
     - 1.7295
     - 4.48 %
   * - 22.66; 2.015, 4.08, 8.39
     - 1.6676
     - 4.17 %
     - 1.7319
     - 4.49 %

The second refit's slow_cold run stopped when the operating point of the
45 Ohm driver's run failed (timestep too small), so its slow figures were
computed from that run's 16 search sweeps with the bench's own measurement.
The third refit is kept: it meets the span at fast and the step at slow, with
0.05 % and 0.013 % to spare, and core_trim_span is 1.6687 at fast, 1.7112 at
tt and 1.7327 at slow. At tt (27 C, 1.2 V) the fc bench gives a span of
1.7099, a largest step of 4.37 % and code 8. The fitted Q is 0.770 at
fast_hot, 0.700 at tt and 0.657 at slow_cold. The aim of a span of 1.675 at a step of 4.45 % is not reached.
The span at fast and the largest step at slow rise together as the fixed part
shrinks, and the corners' largest steps now differ by a factor of 1.075.


Conveyor without T3P
--------------------

T3P was taken out of ccii_neg, since the headroom row counts it and no bias
saturates it with T3 at 1.08 V. T3 then drains straight into the gate node.
On the extracted core THD at fast_hot read -39.9 dB (signoff sim thd,
fast_hot), and the headroom at slow_cold was 15.5 mV, least in T15. The
figures below without a bench name come from scratch runs of the filter with
the core on its schematic, at the corner's code (7 at tt, 2 at slow, 13 at
fast), 200 mVpp at 1 MHz. They read -39.9 dB at fast_hot, within 0.1 dB of
the extracted core.

The trough of v2 sets THD at fast_hot. v2 sits 45 mV below the input there
(28 mV with T3P), so its trough falls to 0.17 V. I4 and T19 of ccii_neg are
then 13 mV short of saturation, and T8 of ccii_pos and of the buffer, whose
y inputs sit on v2, follow them. The level of v2 follows the x-y offsets and
the z current errors of both integrators, and ccii_neg's offset enters it
with the weight R1/Rq. Without T3P that offset rose from 14.6 mV to 23.3 mV
at fast, 1.32 V, 125 C, because T3 sits 0.4 V deeper in source-drain voltage
than T4 and, at L = 0.26 um, carries more than an eighth of T4's current.
ccii_pos adds 25 mV of its own there, with or without T3P.

.. list-table::
   :header-rows: 1

   * - Change (scratch runs unless a bench is named)
     - THD fast_hot, dB
     - THD slow, 1.08 V, 125 C, dB
     - least headroom slow_cold, mV
     - fc at tt
   * - T3P left out
     - -39.9
     - -48.1
     - 16 (T15)
     - 10.40 MHz
   * - z sinks on a line of their own at half density, sink current 40 % high
     - -35.9
     -
     -
     -
   * - T3 to T6 at L = 0.4 um, same width
     - -42.2
     -
     -
     - +3.7 %
   * - T3 to T6 at L = 0.5 um, same width
     - -43.0
     - -48.3
     - 18 (T15)
     - +5.3 %
   * - T3 to T6 at L = 1 um, same width
     - -44.9
     - -47.2
     - 18 (T15)
     - +11.0 %, peaking 0.2 dB
   * - T3 and T5 alone at L = 0.5 um, twice as wide
     - -31.9
     -
     -
     -
   * - T1, T2 and T2R with the body on the source
     - -38.6
     -
     -
     -
   * - T3 to T6 at L = 0.5 um and half the width
     - -45.0
     - -45.7
     - 13 (T15), 21 (T2)
     - +1.5 %
   * - as above at L = 0.7 um, 0.4 of the width
     - -46.6
     -
     - -9 (T2)
     - +2.7 %
   * - T3 to T6 at L = 0.5 um, 0.6 of the width, z sinks at half density
     - -46.6
     - -47.8
     - 12 (T15)
     - +0.8 %
   * - T3 to T6 at L = 0.5 um, 0.75 of the width, z sinks at half density (kept)
     - -46.1
     - -48.9
     - 14 (T15)
     - +2.0 %

Longer mirrors at the same width raise T3's Early voltage but lower the mirror
pole, which lifts fc and its peaking. Only T3 and T5 longer shifts their ratio
to T4 and the offset with it. The body tied to the source lowers the gate node
by about 40 mV and widens T3's source-drain gap, so the isolated p-well was
not drawn. A denser T4 lowers its drain, and with it T2's, towards the gate
node, which cuts the offset's growth with the supply, but T2 then nears the
edge of saturation at the x peak at slow, -40 C. Each narrower mirror in the
table gained THD at fast_hot only by giving up that margin. A level shift
under T4 that puts T2's drain at the gate node was not tried. At slow, 1.08 V,
-40 C the gate node lies 0.16 V above T4's drain and at fast, 1.32 V, 125 C
0.43 V below it, so no fixed shift serves both ends.

The z sinks at half density need their own gate line. The first line, a copy
of T20 into a diode of 64 um, ran the sinks 40 % above their current on vbn,
because T21 has 0.5 V more drain voltage than the sinks and carries 20 % more
current per width at fast, 125 C. With the diode T23 at 80 um the sinks carry
within 6 % of their former current at every corner. T23 reads -16 mV of
headroom at fast_hot, as a diode at low density does at 125 C, and like T7
it is counted by the headroom bench.

The mirrors at 0.6 of the width came first. On the extracted core THD read
-54.9 dB at tt, -56.0 dB at slow_cold, -46.8 dB at fast_hot and -47.9 dB at
slow, 1.08 V, 125 C (signoff sim thd at each corner, the crossing with --at
temp=125). The headroom at slow_cold was 12.0 mV in T15, and noise 187 uVrms
at tt and 211 uVrms at fast_hot. The 55 Ohm driver row at tt read 9.391 MHz
at 125 C and 1.08 V against 9.4 MHz (signoff sim fc, tt). The denser mirror
lowers T2's drain at 1.08 V, which raises the tracking error there and
widens fc's spread over supply and temperature. At tt the scratch runs give
fc at 125 C and 1.08 V as 0.952 of fc at 27 C and 1.2 V with T3P, 0.945 at
0.6 of the width and 0.947 at 0.75 of it. The wider mirror was kept.

The kept circuit runs T3 to T6 at L = 0.5 um and 0.67 uA/um, and I3, I4 and
T19 at twice their width on vbz. The drawn core's trim span at fast
(signoff run of the core's configuration, 27 C and 1.2 V) fell from 1.656
with T3P to 1.654 without it. The mirrors at 0.6 of the width took it to
1.648, the z sinks, which add drain capacitance to v2, to 1.644, and the
wider mirrors to 1.638.

On the extracted core (signoff sim of each bench at its corner) the kept
circuit gives:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - fast_hot
   * - THD, dB
     - -55.0
     - -56.2
     - -46.2
   * - THD at 125 C, dB
     - -50.1
     - -49.0 (slow, 1.08 V)
     - -46.2
   * - least headroom, mV
     - 78.7 (T8 of ccii_pos)
     - 13.8 (T15 of ccii_neg)
     - -47.2 (XN2 of the bias tree)
   * - noise, uVrms
     - 188.7
     -
     - 212.8
   * - fc after trim, MHz
     - 9.62 to 10.35
     - 9.57 to 10.37
     - 9.71 to 10.43
   * - fc with 45 Ohm, MHz
     - 9.72 to 10.49
     - 9.66 to 10.49
     - 9.82 to 10.58
   * - fc with 55 Ohm, MHz
     - 9.52 to 10.22
     - 9.49 to 10.26
     - 9.60 to 10.28
   * - trim span, largest step
     - 1.683, 4.28 %
     - 1.706, 4.43 %
     - 1.637, 4.06 %
   * - gain at 1 MHz, dB
     - -0.20 to 0.21
     - -0.20 to 0.23
     - -0.20 to 0.18

The 45 Ohm row at fast, -40 C, 1.32 V keeps 0.02 MHz, and the span at fast
is further from its limit. At fast_hot the headroom bench still reads the
diodes below saturation, as before: XN2 of the bias tree (-47.2 mV), T7 of
ccii_pos (-33.3 mV), T23 (-17.2 mV) and T7 of ccii_neg (-8.7 mV). T8 of
ccii_pos and of the buffer, whose y inputs sit on v2, read -2.6 mV and
-4.2 mV at the trough (-10.5 mV and -13.6 mV before the change), and I4
+13.3 mV (-12.9 mV). Start-up takes 0.45 us at tt and 1.74 us at slow_cold,
and the x overshoot for a 20 mV y step at tt is 0.18 %, 0.24 % and 0.20 % for
ccii_pos, ccii_neg and the buffer.

The planted fault of ccii_neg wires I3, I4, T19 and T23 to vbn, in the circuit
and in the layout. THD at fast_hot then reads -26.7 dB (signoff sim thd on a
copy with the patch applied).

Operating point of the fc bench at slow, -40 C
----------------------------------------------

With the new bank and the conveyor without T3P, the fc bench at slow, 1.08 V,
-40 C stopped in its 55 Ohm run: the operating point's direct iteration ran
into NaN on every node, and neither gmin stepping, source stepping nor the
transient fallback recovered from it (signoff sim fc, slow_cold). The 45 and
50 Ohm runs of the same point converged. The deck now skips the direct
iteration (.option noopiter) and starts from gmin stepping. The failing deck
then converged, and its fc of 9.70 MHz sits in line with 9.93 MHz and
9.81 MHz through 45 Ohm and 50 Ohm (a copy of the run's decks, ngspice alone).
The same deck also converged with a 1 TOhm shunt on every node or with gmin
raised to 1e-10; the option was chosen because it leaves the circuit as drawn.

Held start-up at tt and slow
----------------------------

After the conveyor rework and the new bank, the start-up bench failed at tt
and slow_cold in the sign-off run of .ci/run: the held case started v2 at
0.32 V and 0.35 V instead of the rail. The operating point with v2 held by its
.ic converged by no stepping, and ngspice's transient fallback, which ignores
the .ic, took over. The fast_hot case converged and started at the rail. A
100 GOhm shunt on every node (.option rshunt=1e11) lets the held operating
point converge at both corners (v2 starts at 1.2 V and 1.08 V, a copy of the
run's decks, ngspice alone), and leaves the fast_hot waveform unchanged to six
digits. A 1 TOhm shunt converged at tt but not at slow, and skipping the direct
iteration (.option noopiter) or raising gmin did not help.

Output offset at slow_cold and fast_hot
---------------------------------------

The offset row was judged at tt alone, because the sign-off run draws a
sampled row's seeds at the typical corner unless the row names its corners,
and the row named none. The specification names no corner for it, so the
locked limits now name tt, slow_cold and fast_hot. In the sign-off run of
.ci/run on commit 54e4422, at the held code, the mean magnitude plus 3 sigma
of the seeds reads 12.9 mV at tt, 26.6 mV at slow_cold (mean +13.6 mV, sigma
4.3 mV) and 34.4 mV at fast_hot (mean -23.4 mV, sigma 3.7 mV), against 25 mV.
Seed 14 at slow_cold gave no value: the offset deck's operating point failed
through gmin stepping, source stepping and ngspice's transient fallback, so
that corner counted 29 seeds and signoff reported the row as an error. The
figures above are taken from each seed's log of that run. Since the search's
operating point starts the offset deck (next entry), seed 14 converges and
reads +13.25 mV; the sign-off run of .ci/run on commit bc2a1d5 gives 13.1,
26.5 and 34.5 mV over 30 seeds at each corner.

Most of it is systematic. The offset bench without mismatch (signoff sim
offset at slow_cold and fast_hot, samples 0, commit 4e52d68) reads +13.5 mV
and -23.4 mV. It puts the x - y offsets of ccii_pos, ccii_neg and the buffer
at -9.9, -8.0 and -14.3 mV at slow_cold and at +25.5, +18.1 and +14.4 mV at
fast_hot, and the conveyors' shares of the output offset at +7.2, +21.7 and
-15.4 mV at slow_cold (z current error of ccii_neg 5.4 uA) and at -27.7,
-11.2 and +15.5 mV at fast_hot. In each conveyor T3 copies T4's diode
current with its drain on the gate node, at a very different drain voltage
from T4's and at short length (0.26 um in ccii_pos and the buffer, 0.5 um in
ccii_neg), so T1's current, and with it the tracking offset, follows the
supply and temperature. The buffer's wider T1 centres the sum at tt only. No
fix has been tried yet; the row is listed as open.

Sign-off run past CI's time limit
---------------------------------

With the offset judged at three corners, .ci/run took 137 minutes on eight
cores (commit 54e4422), and CI, which allows two hours, stopped it in the
sign-off run. Every run of a bench starts with the trim search, whose 16 AC
sweeps each solve their own operating point. From nothing, Newton's iteration
and gmin stepping failed on each of them, and source stepping or ngspice's
transient fallback took 15 s to 60 s, so the search took about 200 s of an
offset run's 250 s, in each of the 156 runs that search. Newton's iteration
failed even when started at the exact operating point (.nodeset of every node
from a converged op, tt), and converged at once with a 100 GOhm shunt on every
node added: with both, the search's 16 ops took 6 s (a copy of the run's deck,
ngspice alone).

The search now solves one op with the shunt, and its node voltages start the
op of every code and of the bench's own deck of the drawn filter (fc, offset,
thd, noise, function, headroom, psrr, step and the model's fc); the start-up
deck and the decks that run a schematic copy are left as they were. Against
the sign-off run of commit 54e4422, every chosen code is the same, fc moves
by at most 0.011 % (slow, -40 C, 1.08 V), THD by 0.01 dB and each seed's
offset by under 1 uV, and the offset deck of seed 14 converges. The main job
now runs its four benches side by side. .ci/run on a clean clone of commit
bc2a1d5 took 29 minutes: 283 s for the main job (1122 s before) and 1028 s
for the spec group of the sign-off run (6162 s before).

TopVia1 past the end of the vss ring
------------------------------------

The vss ring of the MIM array is TopMetal1, open at the bottom where the v1
bus leaves between the two middle columns. The tabs of the two ring dummies
beside the opening are as wide as their sites and reach 0.82 um past the
ring's ends, and their TopVia1 rows filled the whole tab, so the last via of
each lay half outside the metal: -0.21 um of enclosure against TV1.d's
0.42 um, at (248.77, 160.84) and (254.61, 160.84). The kit's DRC deck, run
with its default rule tables on the core, does not flag a via that crosses the
metal's edge, and neither did the sign-off run's DRC. Each tab's vias now fill
only the part of the tab that its ring box covers by 0.42 um, which drops one
via from each of the two tabs, and layout/check_topvia.py in `make layout`
requires every TopVia1 to lie inside TopMetal1 shrunk by 0.42 um.
