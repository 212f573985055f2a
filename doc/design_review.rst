Design review
=============

The findings of the review of the architecture, of its second review, and of
the two reviews of the changed architecture are kept here with their fix
and the test or run that covers them. Figures are from the sign-off run of the
schematic that last changed this table. "Open" means that the covering row
runs in CI and is listed in signoff/pending with its figure.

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
     - offset row, 30 seeds at tt; met (24.0 mV). The mismatch-free mean and the DC check of I_T8 - I_T1 are not built.
   * - Noise budget left out the y currents (every corner)
     - serious
     - y side at one eighth; R halved with C and the currents doubled; the copy of the z sink in ccii_neg at half the x current.
     - noise row at three corners; met (183 to 219 uVrms). The contributions summed by device are in the failure log; a bench that prints them is not built.
   * - Trim window closed by the conveyors' excess phase
     - serious
     - Bit weights fitted to transistor-level fc(k) at three corners (1 : 2.04 : 4.17 : 8.35); the first steps are smaller than the mean step, which opens the window. No phase-lead resistor.
     - fc bench prints all 16 fc(k) at every corner; trim_span and trim_step rows, met (span 1.67 to 1.71, step at most 4.36 %). The model prints its own 16-code sweep, within 1.4 % of the transistors at tt.
   * - Common mode of 0.35 V leaves no headroom at slow, 1.08 V, -40 C
     - serious
     - Common mode 0.32 V, T4 in weak inversion, sinks in weak inversion, and no stacked NMOS under z: ccii_neg sources its z current through a PMOS node one diode drop below vdd (failure log).
     - headroom row at slow_cold, 200 mVpp at 1 MHz and 10 MHz; met (+0.8 mV, in T15). The sink of the vbpc stack and the drop-out cascode T3P are not counted, for the reasons given in the bench. make crossings ran it at fast, 1.08 V, 125 C (+15.8 mV) and at three other supply and temperature crossings.
   * - Output buffer rings with its 2 pF load
     - serious
     - 1.35 pF MIM from the gate node to y, x side at 80 uA with the input pair in weak inversion.
     - stability_buffer row at three corners (0.2 to 0.5 % overshoot). The 30-seed and 0.1 ns edge runs are not built.
   * - Open bits of C2 conduct at 125 C
     - serious
     - Both banks switch on the signal side.
     - fc bench at fast_hot and 125 C for the chosen code; THD at fast_hot. The 16-code AC at 125 C and the off-bit current check are not built.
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
     - The error budget solves the conveyor's own nodal equations from the operating point of every device, bias tree included; the chapter's closed forms are printed beside it as a cross-check and miss by up to a factor of 20.
     - budget row at three corners; met (largest error 0.23 %).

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
     - Rows of the project's own, fc_driver_45ohm and fc_driver_55ohm: fc at the code chosen with 50 Ohm, driven through 45 and 55 Ohm, every corner and supply and temperature point. The 45 Ohm row is open at fast_hot, -40 C, 1.32 V (10.64 MHz).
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
     - Weak-inversion sink on its own line. It still enters triode at slow_cold; the drains then rise by under 40 mV. A lower-density replica was tried and moved fc by 15 % with temperature (failure log).
     - headroom row (the sink is not counted, with the reason in the bench); fc rows at every point.
   * - The cancellation of the x sink conductance by a replica leaves +1.41 e2 in the DC gain with nothing documented against it
     - moderate
     - The gain was centred on transistor-level runs (buffer y side at one eighth, T7 and T8 at L = 4 um).
     - gain_1mhz row at every corner and point, met. The budget bench prints epsilon, r_y and r_z of each conveyor.
   * - Tracking error and rppd drift both lower fc at 125 C; the tracking error also moves fc with the supply
     - moderate
     - Wider input pair; trim search aimed at 10.2 MHz and the bank placed so that each corner's code lies in its window.
     - fc row, met with 0.1 MHz to spare at slow_cold.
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
