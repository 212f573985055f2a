Design review
=============

The findings of the review of the architecture, and of the second review of the
plan, are kept here with their fix and the test or run that covers them.
"Open" means that the covering row runs in CI and is listed in signoff/pending
with its figure.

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
     - Matched uncascoded z sink in ccii_pos and a replica-fed z source in ccii_neg cancel the sink conductances, y side at one eighth, T5 cascoded. The kit's NMOS (Early voltage 2 to 4 V) leaves a tracking error of about 5 % a conveyor, arranged to cancel between ccii_pos and the buffer.
     - gain_1mhz and function rows (fc and function benches), every corner. Open at fast_hot, 125 C, 1.32 V (-0.53 dB). The budget bench that prints each node's conductance is not built.
   * - Offset budget left out the y currents (tt, 30 seeds)
     - serious
     - y side at one eighth with long T7 and T8, T5 cascoded, start-up current moved off the gate node (failure log).
     - offset row, 30 seeds at tt. Open (about 28 mV against 25 mV). The mismatch-free mean and the DC check of I_T8 - I_T1 are not built.
   * - Noise budget left out the y currents (every corner)
     - serious
     - y side at one eighth.
     - noise row at three corners. Open (271 to 303 uVrms). The breakdown of ngspice's contributions by node is not built.
   * - Trim window closed by the conveyors' excess phase
     - serious
     - Bank scaled from transistor-level fc(k) at three corners; the first steps are smaller than the mean step, which opens the window. No phase-lead resistor in this cut.
     - fc bench prints all 16 fc(k) at every corner; trim_span and trim_step rows. The model's trim sweep is not built.
   * - Common mode of 0.35 V leaves no headroom at slow, 1.08 V, -40 C
     - serious
     - Common mode 0.32 V, T4 in weak inversion, low-voltage cascode on the ccii_neg z sink.
     - headroom row at slow_cold, 200 mVpp at 1 MHz and 10 MHz, over every device that must stay saturated. Open (-69 mV in the vbpc sink of the bias tree, and the ccii_neg z cascode). The crossing run at fast, 1.08 V, 125 C has not been run.
   * - Output buffer rings with its 2 pF load
     - serious
     - 1.35 pF MIM from the gate node to y, x side at 80 uA with the input pair in weak inversion.
     - stability_buffer row at three corners (3.6 to 6.1 % overshoot). The 30-seed and 0.1 ns edge runs are not built.
   * - Open bits of C2 conduct at 125 C
     - serious
     - Both banks switch on the signal side.
     - fc bench at fast_hot and 125 C for the chosen code; THD at fast_hot. The 16-code AC at 125 C and the off-bit current check are not built.
   * - Benches passed a dead circuit
     - serious
     - Function margin as the smaller of passband and alias margins, start-up counted only when out ends within 25 mV of in, an x short of 90 % reads 100 % overshoot.
     - tests of the measurement module with stuck, still and 20 dB-low waveforms; startup bench from z2 held at each rail.
   * - Filtered bias lines hold start-up beyond 5 us
     - moderate
     - No line filter. vbn comes from a 40 uA diode.
     - startup row at three corners. Open at fast_hot, where the output never settles within 25 mV of the input.
   * - Chapter's equations do not describe this circuit
     - moderate
     - The error budget is to derive its own nodal expressions.
     - budget row, not built.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Zero-current state of the conveyors: ibias arrives after vdd and ccii_neg's PMOS source holds v2 at vdd with ccii_pos off
     - serious
     - A start-up sink on the drain of T4 (and of the replica diode T11) turns each mirror on. The z source of ccii_neg is fed by a replica of the x side, so it carries no current while the conveyor is off.
     - startup bench: supply and bench current together, bench current 10 us late, and z2 released from each rail; the worst counts. 0.59 us at tt, 1.59 us at slow_cold.
   * - The trim holds only for the 50 Ohm driver that chose it
     - serious
     - The port table now asks for a 50 Ohm driver, with series resistance added to a lower-impedance driver. The driver tolerance is not yet in the cutoff budget.
     - fc row with the 50 Ohm source. A run with a 0 Ohm driver at the same code is not built.
   * - Buffer compensation returned to vss loads z2
     - serious
     - The capacitor returns to y, so z2 carries none of its current.
     - trim_span and trim_step rows; stability_buffer row.
