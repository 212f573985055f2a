Design review
=============

The findings of the review of the architecture, of its second review, of the
reviews of the changed architecture and of the review of the corner runs are
kept here with their fix and the test or run that covers them. Figures are
from the sign-off run of the schematic that last changed this table, or from
the make target named beside them. "Open" means that the covering row runs in
CI and is listed in signoff/pending with its figure.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC gain not one: y inputs, z outputs and the x sink of ccii_neg leak to AC ground (tt, 1 MHz, -2.1 dB at an Early voltage of 8 V)
     - serious
     - Matched uncascoded z sink in ccii_pos and a replica of the x side in ccii_neg cancel the sink conductances, y side at one eighth with T7 and T8 at L = 4 um, T5 cascoded. The kit's NMOS (Early voltage 2 to 4 V) leaves a tracking error of about 5 % a conveyor, arranged to cancel between ccii_pos and the buffer.
     - gain_1mhz and function rows (fc and function benches), every corner; met (-0.28 dB to +0.19 dB). The budget bench prints r_y and r_z of each conveyor (41 to 338 kOhm and 9 to 46 kOhm).
   * - Offset budget left out the y currents (tt, 30 seeds)
     - serious
     - y side at one eighth with T7 and T8 at L = 4 um, T5 cascoded, start-up current moved off the gate node, T3 of ccii_neg cascoded, wider input pair (failure log).
     - offset row, 30 seeds at each of tt, slow_cold and fast_hot; open at slow_cold and fast_hot (the buffer's T1 row of the third pass). The offset bench prints the mismatch-free offset (-0.1 mV), each conveyor's share and each y current I_T8 - I_T1 (means of -0.15, +1.50 and -0.17 uA, sigmas of 0.3 to 0.6 uA over the seeds).
   * - Noise budget left out the y currents (every corner)
     - serious
     - y side at one eighth; R halved with C and the currents doubled; the copy of the z sink in ccii_neg at half the x current.
     - noise row at three corners; met (180 to 216 uVrms). `make noise-contributions` sums ngspice's contributions by block and device (ccii_neg 165 uVrms of 194 uVrms at tt).
   * - Trim window closed by the conveyors' excess phase
     - serious
     - Bit weights fitted to transistor-level fc(k) at three corners (1 : 2.04 : 4.17 : 8.35); the first steps are smaller than the mean step, which opens the window. No phase-lead resistor.
     - fc bench prints all 16 fc(k) at every corner; trim_span and trim_step rows, met (span 1.678 to 1.712, step at most 4.40 %). The model prints its own 16-code sweep.
   * - Common mode of 0.35 V leaves no headroom at slow, 1.08 V, -40 C
     - serious
     - Common mode 0.32 V, T4 in weak inversion, sinks in weak inversion, and no stacked NMOS under z: ccii_neg sources its z current through a PMOS node one diode drop below vdd (failure log).
     - headroom row at slow_cold over every transistor, 200 mVpp at 1 MHz and 10 MHz; met without T3P (13.8 mV in T15 of ccii_neg, signoff sim on the extracted core). `make crossings` runs it at the other crossings.
   * - Output buffer rings with its 2 pF load
     - serious
     - 1.35 pF MIM from the gate node to y, x side at 80 uA with the input pair in weak inversion.
     - stability_buffer row at three corners (0.17 to 0.34 % overshoot). `make stability-runs`: worst x overshoot over 30 mismatch seeds at tt 0.20 %, 0.22 % and 0.23 % (ccii_pos, ccii_neg, buffer), and with 0.1 ns edges at the three corners 0.24 %, 0.32 % and 0.34 %.
   * - Open bits of C2 conduct at 125 C
     - serious
     - Both banks switch on the signal side.
     - fc bench at fast_hot and 125 C for the chosen code; THD at fast_hot. `make bank-hot` runs all 16 codes at fast_hot, 125 C and both supplies and checks that each open switch passes under 1 % of its bit's closed current (at most 0.009 %).
   * - Benches passed a dead circuit
     - serious
     - Function margin as the smaller of passband and alias margins, start-up counted only when out ends within 25 mV of in, an x short of 90 % or beyond 110 % of the step reads 100 % overshoot.
     - tests of the measurement module with stuck, still, runaway and 20 dB-low waveforms; startup bench from z2 held at each rail.
   * - Filtered bias lines hold start-up beyond 5 us
     - moderate
     - No line filter. vbn comes from a 40 uA diode.
     - startup row at three corners; met (at most 0.9 us).
   * - Chapter's equations do not describe this circuit
     - moderate
     - The error budget derives its own closed forms from each conveyor's small-signal node equations at the operating point of every device, the bias lines vbpc and vbn included. The chapter's forms are printed beside them as a cross-check.
     - budget row at three corners; met (largest error 7.0 %).

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Zero-current state of the conveyors: ibias arrives after vdd and ccii_neg's PMOS source holds v2 at vdd with ccii_pos off
     - serious
     - A start-up sink on the drain of T4 turns each mirror on. The z source of ccii_neg is fed from node n, which carries no current while its conveyor is off.
     - startup bench: supply and bench current together, bench current 10 us late, and z2 released from each rail; the worst counts. At most 0.9 us at every corner. A planted fault that leaves out the start-up sink of ccii_pos reads 20 us (never settled) at slow_cold and is caught by the startup row.
   * - The trim holds only for the 50 Ohm driver that chose it
     - serious
     - The port table asks for a 50 Ohm driver within 10 %, with series resistance added to a lower-impedance driver.
     - Rows of the project's own, fc_driver_45ohm and fc_driver_55ohm: fc at the code chosen with 50 Ohm, driven through 45 and 55 Ohm, every corner and supply and temperature point. The 45 Ohm row is met (9.60 to 10.43 MHz); the 55 Ohm row is open at tt, 125 C, 1.08 V (9.398 MHz).
   * - Buffer compensation returned to vss loads z2
     - serious
     - The capacitor returns to y, so z2 carries none of its current.
     - trim_span and trim_step rows; stability_buffer row.

Review of the changed architecture
----------------------------------

The architecture as changed by the transistor-level design (described in the changes to
the architecture) was read against the specification twice, each time by a
reviewer given only the specification, the architecture and the changes.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - vbpc stack: two diode drops leave its sink in triode at slow, 1.08 V, -40 C, so the cascoded drains no longer sit at the drain of T4
     - moderate
     - Weak-inversion sink on its own line, and the cascodes and the lower diode of the stack in wells tied to their sources. A lower-density replica was tried and moved fc by 15 % with temperature (failure log).
     - headroom row, which counts the sink (+16.8 mV at slow_cold); fc rows at every point.
   * - The cancellation of the x sink conductance by a replica leaves +1.41 e2 in the DC gain with nothing documented against it
     - moderate
     - The gain was centred on transistor-level runs (buffer y side at one eighth, T7 and T8 at L = 4 um).
     - gain_1mhz row at every corner and point, met. The budget bench prints epsilon, r_y and r_z of each conveyor.
   * - Tracking error and rppd drift both lower fc at 125 C; the tracking error also moves fc with the supply
     - moderate
     - Wider input pair; bank re-centred and trim search aimed at 10.15 MHz (see the review of the corner runs below).
     - fc row, met (9.50 to 10.28 MHz).
   * - Buffer start-up with 75 nA into a 1.4 pF gate node
     - moderate
     - The start-up sink is now about 1 uA.
     - startup row, met at every corner.
   * - Trim span from C(k) alone is 1.628, short of 1.667
     - serious as stated
     - Not a fault of the circuit: the span that the row reads is that of fc(k), which the conveyors' poles widen.
     - trim_span row at every corner, met.
   * - The copy of the z sink in ccii_neg follows z with a gain under one (body effect of T15), so part of the z sink conductance is left on z2
     - moderate
     - Kept; the gain row is met with it. The DC offset of the copy, which mattered for THD at 125 C, is removed by the density of T18.
     - gain_1mhz and thd rows; budget bench (r_z of ccii_neg).
   * - Node n's pole with long-channel PMOS diodes lies near the band
     - moderate
     - The diode and mirror at node n use L = 0.26 um at the density of T4, as the mirror of the x side does.
     - fc and peaking rows at every corner, met.

Review of the corner runs
-------------------------

The schematic as first signed off was read again against the specification,
with the sign-off run and `signoff sim` at its side. The failing cases are
from that run (circuits of the previous release).

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The headroom bench left out T3P of ccii_neg (-257 mV) and the sink of the vbpc stack (-44 mV) at slow_cold
     - serious
     - The bench reads every transistor of the conveyors and the bias tree from the circuit files. The cascodes and the lower diode of the vbpc stack sit in wells tied to their sources, and T15 is twice as wide. T3P cannot be saturated at 1.08 V and was later removed (failure log).
     - headroom row at slow_cold; met without T3P (T15 +13.8 mV and the vbpc sink +16.7 mV first).
   * - fc held in its window by where the codes landed: 7 % to 8.5 % spread at a fixed code over supply and temperature, the slow corner at code 0, the 45 Ohm row missed
     - serious
     - Breakdown of the spread by conveyor parameter (tracking errors carry about half); four changes tried against it, none below 7 % (failure log). Bank re-centred for codes 6, 1 and 12, search aimed at 10.15 MHz.
     - fc, fc_driver_45ohm and fc_driver_55ohm rows at every corner and point: fc met (9.50 to 10.28 MHz), 45 Ohm met, 55 Ohm open (9.398 MHz). `make breakdown`. The 6.5 % spread aim stays open in signoff/pending (7.1 %, 8.0 %, 7.1 %).
   * - fc under mismatch: the code is chosen per corner, not per part, and fc's sigma over 30 seeds is 1.8 %
     - serious
     - The trim search runs on the corner's models without mismatch, so every sample keeps the corner's code. The shares of each conveyor parameter are printed by the breakdown bench (z ports and current gains of both integrators lead).
     - fc_mismatch row, 30 seeds at tt; met (9.49 to 10.57 MHz), only because the typical code's fc is 10.00 MHz (failure log).
   * - The error budget compared ngspice with a nodal solution of the same netlist, which agrees by construction
     - serious
     - Closed forms from each conveyor's node equations at the operating point; the nodal solver is removed.
     - budget row at three corners; met (largest error 7.0 %). Tests of each form on hand-worked cases.
   * - Slow, 1.08 V, 125 C: x of ccii_pos follows 89.7 % of a y step and THD is -43.2 dB
     - serious
     - T3P at twice the density of T4 and the wider T15. A wider T2 of ccii_pos would follow the step but lowers fc, which the 55 Ohm row cannot spare (failure log).
     - rows thd_slow_hot, met (-45.6 dB), and stability_lossy_slow_hot, open (89.7 %).
   * - The crossing of passive corners against transistor corners was never run
     - moderate
     - `make crossings` runs the short benches at slow process with bcs passives and fast process with wcs passives.
     - make crossings. slow_bcs: fc 9.404 to 10.195 MHz and span 1.669, met with almost nothing to spare; the 55 Ohm row misses (9.268 MHz at -40 C, 1.08 V) and is listed; THD -47.8 dB; start-up 1.04 us. fast_wcs: every short bench met (THD -46.8 dB, step 4.43 %). The headroom row, judged at slow_cold only, reads T3P's miss at each crossing.
   * - Offset statistic at 24.0 mV of 25 mV
     - moderate
     - The offset bench splits each seed's offset into the conveyors' shares. The buffer's T1 is a quarter wider, which centres the mean.
     - offset row at tt, slow_cold and fast_hot; met at tt only (the buffer's T1 row of the third pass).
   * - The held start-up cases pass if the forced node is renamed, because ngspice ignores an .ic on a missing node
     - moderate
     - The startup bench fails a case whose v2 does not start within 10 mV of the forced level.
     - startup row at three corners; tests of the check on good, offset and missing starts.
   * - Covering runs named in this table were not built: 30 seeds and 0.1 ns edges for stability, 16 codes at 125 C with the off-bit current, noise by device, the y-current check
     - moderate
     - Built as make targets (stability-runs, bank-hot, noise-contributions) and in the offset bench.
     - make bank-hot: every open switch passes under 0.009 % of its bit's closed current at fast_hot, 125 C; the lossy bank's open bits carry 2.6 % to 2.8 % through their junction capacitance, which every fc run includes. Other figures in the rows above.

Review of the changed architecture, third pass
----------------------------------------------

The changes to the architecture made for the corner runs were read against
the specification by a reviewer given only the specification, the
architecture and the changes. The review was made after the changes had been
simulated, not before.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T3P cannot saturate at slow, -40 C at any supply: its drain reaches 0.87 V against a source near 0.62 V at 1.08 V
     - serious
     - T3P removed. THD at fast_hot is held by a PMOS mirror at L = 0.5 um and 0.67 uA/um and by z sinks at half density on a line of their own (failure log).
     - headroom row; met (13.8 mV in T15 of ccii_neg). thd row at the three corners and thd_slow_hot.
   * - The fc window has no slack: a 4.4 % step and an 8 % spread fill 12 % of 12 %, and the driver tolerance adds 1.35 %
     - serious
     - Agreed. The spread is broken down and four changes were tried (failure log); the driver stays at 50 Ohm within 10 %.
     - fc rows met, fc_driver_55ohm open, fc_spread open.
   * - The span from C(k) alone is 1.630, short of 1.667
     - moderate
     - The row reads the span of fc(k), which the conveyors' poles widen.
     - trim_span row; met (1.678 to 1.712).
   * - THD at fast_hot rests on T18's density offset, which grows with temperature
     - moderate
     - Kept; the fast, 1.08 V, 125 C crossing was run.
     - thd row (-46.5 dB at fast_hot); make crossings: -50.1 dB at fast, 1.08 V, 125 C and -46.8 dB at fast with wcs passives.
   * - With R halved, a full-scale input step could push ix past I1 and turn T2 of ccii_pos off
     - moderate
     - Checked: at 10 MHz and 200 mVpp T2 of ccii_pos keeps 77 uA and T13 of ccii_neg 27 uA or more at the three corners (transient runs of the filter outside the benches, not kept), and full-scale steps settle without a stuck state.
     - make step (commit 4e52d68): 200 mV steps with 1 ns edges settle to 2 mV in 93 ns to 146 ns at the three corners, the slowest being the rising step at fast_hot.
   * - Only the lower diode of the vbpc stack gains from a well of its own, and 22 mV of sink headroom leaves nothing for mismatch
     - moderate
     - The wells are on the lower diode and on the cascodes, as the text now says. The sink's margin is not run under mismatch.
     - headroom row, which counts the sink (+16.8 mV at slow_cold).
   * - R1/Rq is 1.46, not the 1.41 of the gain expression
     - minor
     - Text corrected.
     - gain_1mhz row, met.
   * - The buffer's T1 cannot be a fifth wider with equal fingers, and its offset grows with temperature
     - serious
     - T1 has five fingers of T2's width, a quarter wider; text corrected. The conveyors' mirrors give a systematic offset that follows supply and temperature, and the wider T1 centres it at tt only; not yet fixed (failure log).
     - offset row at the three corners; open (13.1, 26.5 and 34.5 mV at tt, slow_cold and fast_hot).
   * - The separate cascode wells add wells, taps and spacing to the core, and the MIM area has grown
     - minor
     - To be drawn with the layout; the datasheet's area estimate is updated.
     - layout of filter_core (pending).
   * - The buffer's compensation capacitor is 1.35 pF, below the plan's 2 to 3 pF
     - minor
     - Kept; its loop was measured with the 2 pF load.
     - stability_buffer row (0.17 % to 0.34 %); make stability-runs; make loopgain (least return difference 0.87 or more).

Review of the changed architecture for the drawn core
-----------------------------------------------------

The unit bank, the unit resistors, the split of the benches between the
extracted core and a schematic copy, and the model's trim row were read
against the specification by a reviewer given only the specification, the
architecture and the changes. The review came after the first bank of units
had been simulated on the schematic, and before the core was extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The span from the bank's capacitance alone is 1.630, and the switches and the extraction lower it further, so the trim_span row fails at fast
     - serious
     - Confirmed on the extracted core (1.641 at fast with the first bank). The bank was refitted twice to the extracted core and a fit of both runs found no bank that meets span and step with more than 0.16 % to spare (failure log). The step is kept met.
     - trim_span row, open (1.655 at fast); trim_step row, met.
   * - The schematic copy of the core has no wire loads, so the stability and loop-gain runs never see the drawn wiring
     - serious
     - The copy and the opened integrators now carry the extraction's capacitance of every net of the core, lumped to ground, on the same nets.
     - stability rows and make loopgain, on the schematic with the extraction's loads; tests of the load reader.
   * - The schematic copy is a second source of truth that can drift from the drawn core
     - moderate
     - The copy is built at run time from the same circuit files that LVS compares with the layout, renamed, so it cannot drift while LVS matches.
     - lvs of filter_core.toml; the schematic copy's tests.
   * - The model reads schematic passives and misses the extraction's capacitance at z1 and z2
     - moderate
     - The model adds the extraction's capacitance of in, x1, v1, x2 and v2 to its nodes, and loads the block benches' conveyors with the extraction's capacitance of their inner nets.
     - model_fc row on the extracted core; tests of with_wiring and block_wiring.
   * - The model's trim row rests on codes where the model is not compared with the transistors
     - moderate
     - Kept as a row of the model's own: it is the row that the planted bank fault must move. The transistors' trim_span row governs the product.
     - trim_span (transistors) and model_trim_span (model) rows.
   * - Capacitance-only extraction hides the resistance of the bank's bit nets
     - minor
     - Not run: no resistance extraction of the bit nets was made.
     - not covered; stated in the datasheet.

Findings of the layout
----------------------

The drawn core was read against its schematic, its rules and the rows while
it was drawn. Each finding is listed with what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - The bottom plates of C2 and its bit nodes sit on v2 and on the bit nodes, which take about 350 fF and 90 fF to 125 fF; the upper bits of C2 grow heavier and the span falls at fast
     - serious
     - Bank refitted (fixed part of 23.7 least bits, upper bits lighter). A bank with C2's top plate on v2 would keep its bottom plates on vss but needs a second bank cell and a new array wiring; not made.
     - trim_span (open) and trim_step rows on the extracted core.
   * - x1 runs about 100 um from ccii_pos to R1, because the passives sit at the right of the core
     - minor
     - Kept; x1 carries about 59 fF against 80 fF on the shorter x2, both inside the extraction that every row simulates.
     - stability rows (with the extraction's loads), fc and thd rows on the extracted core.
   * - Bit 0 of each bank cannot sit at the array's centre, because each bank has one unit of it
     - minor
     - Kept; the bank and the other bits share one centroid.
     - fc_mismatch row (capacitor mismatch is part of the kit's model).
   * - A dropped substrate tie leaves N+ active beyond 20 um of a tie
     - moderate
     - Planted as a fault (the tie of the switches removed).
     - drc of filter_core.toml (the kit's LU.b) and the project's own LU.b script (make layout), both as faults.
   * - The dummies' drain and source share a rail, which Magic reports as a device missing a terminal
     - minor
     - Harmless: LVS drops them as shorted dummies.
     - lvs of filter_core.toml.

Review of the conveyor rework
-----------------------------

The plan to rework the conveyors after the core was drawn was read against
the specification by one reviewer given only the specification and the
changed plan, who worked by hand from the records and ran no simulation. The
review of the drawn core added three findings on the ports and the main job.
Figures are from `signoff sim` of the named bench on the extracted core,
without mismatch, at the commit that added this section, unless a make target
is named.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - No bias saturates T3 and T3P together at slow, 1.08 V, -40 C: the gate node reaches 0.92 V at the y peak
     - serious
     - T3P removed. THD at fast_hot is recovered by T3 to T6 at L = 0.5 um and 0.67 uA/um and by the z sinks of ccii_neg at half density on a gate line of their own (vbz). Body on the source for T1 and T2 lowered the gate node and cost THD (-38.6 dB); no isolated well was drawn (failure log).
     - headroom row at slow_cold, met (13.8 mV, T15 of ccii_neg); thd row -55.0, -56.2 and -46.2 dB at tt, slow_cold and fast_hot; thd_slow_hot -49.0 dB.
   * - A lower common mode or a cascode on T2 closes the z sinks' trough at fast, 125 C
     - serious
     - No common-mode move and no T2 cascode. Before the rework T2 of ccii_pos kept 34 mV at the slow_cold, -40 C peak and the z sinks of ccii_neg 6 mV at the fast_hot, 125 C trough, so neither end had room for a move.
     - make trim-headroom (margins of T2, T3, the cascodes and the z sinks at the y and x peaks and troughs, -40 C and 125 C, three corners); thd row at fast_hot.
   * - Span 1.675 and step 4.45 % lie beyond the bank unless the corners' largest steps differ by at most 1.048 (1.080 before)
     - serious
     - The specification's limits stay the targets, and 1.675 and 4.45 % are an aim in signoff/pending. The trim and headroom bench puts the step ratio on the conveyors' x and mirror poles and the x inductance, not on the non-MIM capacitance alone. C2 now has vss on its bottom plates and v2 was rerouted, which cut 66 fF from v2 and 8 fF from v1; the bank was refitted three times. The ratio is 1.09 after the rework.
     - trim_span (open, 1.648 at fast_hot), trim_step (met, 4.46 % at slow_cold) and core_trim_span (open, 1.648) rows; make crossings (slow with bcs: span 1.639); make trim-headroom.
   * - A phase-lead capacitor across R1 and R2 widens the spread between the passive crossings
     - serious
     - No phase-lead capacitor. Rq is not re-ratioed, because the excess phase did not fall. The fc bench fits Q and the natural frequency to the passband.
     - fitted Q of the fc bench, 0.696 at tt, 27 C, 1.2 V and 0.636 to 0.788 over the corners and points (aim_q open); peaking row, met (at most 0.11 dB).
   * - Raising the conveyor poles by more current, a quarter-size y side or a shorter T2 breaks noise, gain_1mhz or the tracking error
     - serious
     - No current raised, and neither the y side nor T2 shortened. A longer and wider T1, T2 and mirror in ccii_pos added excess phase and missed fc at slow, 125 C, 1.08 V (failure log).
     - gain_1mhz (met, -0.20 to 0.23 dB), noise (met, 189 uVrms at tt and 213 uVrms at fast_hot) and fc rows at every corner.
   * - vbp is a port of all three conveyors and of the core, and none of them uses it
     - moderate
     - Removed from the circuits, the benches, the model and the drawn core; each block's port table says so.
     - lvs of filter_core.toml; the model's tests.
   * - On a fresh clone the README's first command simulates the drawn core before it is built, and runs the 30 mismatch seeds that the main job does not need
     - moderate
     - The main job builds the layout first and runs fc, function, noise and power at tt without seeds. .ci/run runs the README's first command before its second, so a broken main job fails CI.
     - .ci/run on a clean clone.
   * - The review had no section in this document
     - minor
     - This section.
     - this table.
