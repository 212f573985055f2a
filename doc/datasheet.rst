Conveyor lowpass datasheet
==========================

The conveyor lowpass is a 10 MHz second-order Butterworth anti-alias filter for
IHP SG13G2, placed ahead of the ADC of a sensor-interface chip. Two current
conveyor integrators, a lossy CCII+ and a CCII-, form the biquad, and a third
conveyor drives the ADC's 2 pF from its low-impedance x node. Every resistor
and the floating capacitor return to the input node, so the internal nodes sit
at the input's DC level. A 4-bit static code sets both integrating
capacitors.

The filter core (both integrators with R1, Rq, R2 and both trim banks) is
drawn. The bias tree and the buffer are simulated from their schematics.

Figures are marked with their source:

- extracted: `signoff run signoff/conveyor_lowpass.toml`, with the core's
  capacitance-only extraction, at the commit that last changed this page;
- schematic: `make schematic-run`, the same configuration with the core on its
  schematic, at the same commit;
- model: the model bench (`signoff sim signoff/conveyor_lowpass.toml model` at
  the three corners, or `make model-records`) at the same commit;
- a make target named beside a figure: that target's run.

After the conveyor rework only the extracted column of the performance table,
the trim codes, the layout and the list of what is not covered were
regenerated: the extracted column from the sign-off run of .ci/run on commit
bc2a1d5, and the layout picture and sizes from the core drawn at that commit.
The step and supply rejection figures and their plots come from `make step`
and `make psrr` on commit 4e52d68. The schematic column, the loop-gain
figures, the model records and the other plots come from commit b409010 and
were not rerun.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - in
     - input
     - 0.32 V DC, 200 mVpp
     - signal, from a 50 Ohm driver within 10 %
   * - out
     - output
     - in + offset
     - drives the ADC, 2 pF
   * - t3 t2 t1 t0
     - input, static
     - vss or vdd
     - trim code, t0 is the least significant bit
   * - ibias
     - input
     - 10 uA into the pin
     - bench reference current
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
     -

Each block's ports are listed below. The bias tree's PMOS line vbp feeds only
its own copies (XP1, XP4) and is no port. The conveyors take their sinks from
vbn and their PMOS cascodes from vbpc, and set their PMOS mirrors from their own
diode T4, so none of them takes vbp. The core's ports are labelled on metal at
the edge of the drawn core.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - bias_tree
     - ibias vbn vbpc vdd vss
     - ibias takes the 10 uA bench current; vbn and vbpc are gate lines
   * - ccii_pos, ccii_neg
     - y x z vbn vbpc vdd vss
     - y high impedance, x low impedance, z current output
   * - ccii_buffer
     - y x vbn vbpc vdd vss
     - x drives the 2 pF load
   * - trim_bank
     - common switched t3 t2 t1 t0 vss
     - the switches sit on the switched side
   * - filter_core
     - in v2 t3 t2 t1 t0 vbn vbpc vdd vss
     - the drawn block

Operating conditions
--------------------

The filter works from -40 C to 125 C on a supply of 1.08 V to 1.32 V. The
trim assumes a driver of 50 Ohm within 10 %. A driver of lower impedance must
add series resistance, because the input-referred structure draws a signal
current of a few times vin/R from the input node.

Trim
----

The code is chosen once per part at 27 C and 1.2 V with a 50 Ohm source, as the
code whose cutoff is nearest to 10.15 MHz, and then held. Each bank is built
from MIM units in one array: a fixed part of 25 units of 14.46 um (22.66 least
bits) and bits of 1, 2, 4 and 8 units of 15.19, 15.25, 15.34 and 15.56 um,
weights of 1 : 2.015 : 4.08 : 8.39. The upper bits are lighter than the fixed
part's scale would make them, because the wiring of the bit nodes adds to them
in the drawn core. C1 has v1 on the top plates, and C2 has vss on the bottom
plates, so that neither v1 nor v2 carries the bottom plates' substrate
capacitance. The codes on the extracted core are 8 at typical, 3 at slow and
15 at fast.

.. image:: trim.png

fc against the code at each corner, from the trim search of the extracted
sign-off run (27 C, 1.2 V) and, as crosses, from the model's 16-code
sweep at each corner's own temperature and supply (`make model-records`).

Performance
-----------

Ranges cover the four points of -40 C and 125 C at 1.08 V and 1.32 V. Each
cell gives tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 14 30 30

   * - Parameter
     - Limit
     - Schematic
     - Extracted
   * - -3 dB frequency after trim, MHz
     - 9.4 to 10.6
     - 9.63-10.23, 9.58-10.34, 9.75-10.34
     - 9.60-10.34, 9.63-10.44, 9.53-10.21
   * - -3 dB frequency, 45 Ohm driver, MHz
     - 9.4 to 10.6
     - 9.73-10.37, 9.69-10.46, 9.87-10.50
     - 9.70-10.47, 9.72-10.56, 9.64-10.36
   * - -3 dB frequency, 55 Ohm driver, MHz
     - 9.4 to 10.6
     - 9.52-10.10, 9.47-10.21, 9.63-10.19
     - 9.50-10.21, 9.54-10.32, 9.42-10.06
   * - -3 dB frequency, 30 seeds at the held code, mean -+ 3 sigma, MHz (tt)
     - 9.4 to 10.6
     - 9.64-10.52
     - 9.76-10.49
   * - gain at 1 MHz, dB
     - -0.5 to 0.5
     - -0.28-0.07, -0.30-0.10, -0.26-0.07
     - -0.20-0.21, -0.20-0.23, -0.20-0.18
   * - peaking, dB
     - at most 0.5
     - 0.04, 0.05, 0.04
     - 0.09, 0.11, 0.06
   * - trim span
     - at least 1.6667
     - 1.726, 1.740, 1.690
     - 1.700, 1.728, 1.648 (missed at fast)
   * - largest trim step, %
     - at most 4.5
     - 4.32, 4.501, 4.14
     - 4.34, 4.46, 4.08
   * - THD at 1 MHz, 200 mVpp, dB
     - at most -45
     - -57.8, -48.6, -46.2
     - -55.0, -56.3, -46.2
   * - THD at slow, 1.08 V, 125 C, dB
     - at most -45
     - -45.4
     - -49.0
   * - output noise, 100 kHz to 20 MHz, uVrms
     - at most 250
     - 197, 183, 220
     - 189, 173, 211
   * - output offset, mean -+ 3 sigma of 30 seeds, mV
     - -25 to 25
     - -12.3 to 13.25 (tt only)
     - -13.1 to 10.8, 0.6 to 26.5, -34.5 to -12.2 (missed at slow and fast)
   * - supply power at 1.2 V, 27 C, mW
     - at most 4
     - 1.66
     - 1.70
   * - headroom, least VDS - VDSsat, mV (slow_cold)
     - at least 0
     - -213.6 (T3P of ccii_neg)
     - 13.8 (T15 of ccii_neg)
   * - function margin, dB
     - at least 0
     - 0.44, 0.41, 0.49
     - 0.47, 0.49, 0.47
   * - start-up from a 1 us ramp, us
     - at most 5
     - 0.38, 0.82, 0.26
     - 0.45, 0.89, 0.29
   * - model cutoff against transistors, %
     - at most 3
     - 0.35, 1.48, 1.70 (model)
     - 1.77, 3.17, 0.47 (model, missed at slow)
   * - model trim span
     - at least 1.6667
     - 1.778, 1.770, 1.718 (model)
     - 1.756, 1.765, 1.662 (model, missed at fast)
   * - model THD at 1 MHz, 200 mVpp, dB (stretch)
     - at most -55
     - -54.8, -45.0, -57.2 (model)
     - -52.8, -49.8, -54.5 (model)

The step rows and the error budget do not use the extraction, for the reasons
in the README. The step rows run a schematic copy of the core that carries the
extraction's capacitance of every net; their x overshoot is 0.15 % to 0.25 %
for every conveyor at every corner, and 100 % for ccii_pos at slow, 1.08 V,
125 C, where x follows 89.6 % of the step. The error budget's largest error is
13.8 %, 18.2 % and 10.9 %.

Response
--------

.. image:: response.png

The response at each corner's chosen code, from the trim search of the
extracted sign-off run. Above about 40 MHz the stopband flattens near -30 dB,
where the direct path from the input node through the integrators' resistors
and the conveyors' x nodes takes over.

Linearity
---------

.. image:: thd_amplitude.png

.. image:: thd_frequency.png

THD of the model against amplitude at 1 MHz and against frequency at 200 mVpp
(`make model-records`). The model's THD comes from each conveyor's DC tracking
nonlinearity alone. It leaves out the z sinks of ccii_neg leaving saturation
at the signal trough, which set the transistors' THD at fast_hot, so it reads
low there (-57.2 dB against -46.3 dB extracted).

Step response
-------------

.. image:: step.png

Full-scale input steps (200 mV, 1 ns edges) at the three corners
(`make step`, extracted core, commit 4e52d68). The output settles to 2 mV
after the rising and the falling step in 98.9 ns and 100.9 ns at tt, 93.4 ns
and 97.5 ns at slow and 146.2 ns and 107.8 ns at fast.

Supply rejection
----------------

.. image:: psrr.png

Rejection of a ripple on vdd at out, with the trim pins that are high tied to
the supply so that they carry the ripple too (`make psrr`, extracted core,
commit 4e52d68). It is 27.5 dB, 27.5 dB and 27.6 dB at 1 kHz at tt, slow and
fast, and falls to its least, 16.5 dB at 13.3 MHz, 16.5 dB at 15.0 MHz and
15.8 dB at 11.2 MHz. The specification sets no limit on it.

Conveyors
---------

Each conveyor's internal loop (T1, T2 and the PMOS mirror) is positive
feedback with a ratio below one. `make loopgain` breaks it in T2's drain with
a Tian probe in circuit, with the filter's loads and the extraction's
capacitance on the conveyors' inner nets, and finds no crossover at any
corner, so the loop has no phase margin to state. The table gives the
low-frequency loop gain, its peak and the least return difference (the
magnitude of 1 + T), whose distance from zero measures the margin against
oscillation.

.. list-table::
   :header-rows: 1

   * - Conveyor
     - Loop gain at low frequency, dB (tt, slow, fast)
     - Peak, dB at MHz (tt)
     - Least return difference (tt, slow, fast)
   * - ccii_pos
     - -14.8, -16.2, -13.2
     - -14.4 at 14.1
     - 0.81, 0.83, 0.77
   * - ccii_neg
     - -13.6, -14.7, -12.4
     - -13.5 at 17.8
     - 0.79, 0.82, 0.76
   * - buffer, 2 pF load
     - -33.8, -34.6, -33.2
     - -19.0 at 56
     - 0.89, 0.90, 0.87

Layout
------

.. image:: layout.png

The core is drawn by layout/filter_core.py (`make layout`) and judged by
signoff/filter_core.toml: zero errors in the kit's DRC deck, an LVS match of
its 134 devices, and a capacitance-only extraction of 2.8 pF of wiring. The
project's own scripts (`make layout` on commit 7b2841c) find LU.b met (every
N+ area within 11.7 um of a substrate tie), no wide-metal spacing violation,
and all 598 TopVia1 cuts inside TopMetal1 by at least 0.42 um (TV1.d).

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - Area, um^2
     - Source
   * - filter core
     - 313.7 x 378.8
     - 118,800
     - layout
   * - both trim banks: MIM array with dummy ring, switches and buses
     - 311.7 x 227.7
     - 71,000
     - layout
   * - ccii_neg
     - 142.0 x 106.3
     - 15,100
     - layout
   * - ccii_pos
     - 86.3 x 69.4
     - 6,000
     - layout
   * - R1, Rq and R2 with dummies
     - 55.8 x 19.8
     - 1,100
     - layout
   * - ccii_buffer
     -
     - about 4,000
     - estimated: 720 um^2 of gate, four times that drawn, and a 30 um MIM
   * - bias_tree
     -
     - about 3,300
     - estimated: 830 um^2 of gate, four times that drawn

The two conveyors sit side by side at the bottom of the core with their pins
facing a routing channel, and the passives above it. Each input pair is one
row with T1 at its centre between mirrored T2 fingers, with dummies at the
ends. The PMOS mirror of each conveyor (T4 with T3, T5 and T6, and in ccii_neg
the n line of T13 and T14) is a mirrored order of two-finger units around one
centroid, with dummies. The sinks on vbn and the y-return pair T7 and T8 are
interdigitated with dummies. The cascodes whose body is their source sit in
wells of their own. The eight resistor units lie in one row in the order R1 R2
Rq R1 R2 Rq R1 R2, with a dummy at each end. The MIM units of both banks fill
one array of 10 by 8 sites inside a ring of dummy units. C1 and C2 take
alternate pairs of rows, and each bank and each of bits 1 to 3 has its
centroid at the array's centre. Bit 0 has a single unit per bank and sits next
to the centre.

Not covered
-----------

- The trim span misses at fast (1.648 extracted, 1.6667 needed); the
  corners' largest steps differ by 1.09, so no bank meets span and step
  together (failure log). The fast corner holds the bank's last code.
- The step following of ccii_pos at slow, 1.08 V, 125 C (x follows 89.6 %).
- The model's fc is 3.17 % from the transistors' at slow and its own span
  1.662 at fast, both outside their rows since the conveyor rework.
- The extraction is capacitance only; the resistance of the wiring, including
  the bank's bit nets, is not extracted.
- The bias tree and the buffer are not drawn.
- Slow transistors with bcs passives, a crossing beyond the specification's
  corners, miss the span (1.639) and meet fc and both driver rows on the
  extracted core (signoff sim of the fc bench with build/crossings.toml); fast
  transistors with wcs passives and the other short benches of `make
  crossings` were not rerun after the conveyor rework.
- The output offset misses 25 mV at slow_cold (26.5 mV) and at fast_hot
  (34.5 mV), mean magnitude plus 3 sigma over the 30 seeds.
- Antenna and density rules are not run.
