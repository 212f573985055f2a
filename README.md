# Conveyor lowpass

A 10 MHz second-order Butterworth anti-alias lowpass for IHP SG13G2, placed ahead
of the ADC in a sensor-interface chip. It is built from three second-generation
current conveyors (CCII), rppd resistors and cap_cmim capacitors, runs from one
supply of 1.08 V to 1.32 V between -40 C and 125 C, and carries a 4-bit static
trim of both integrating capacitors.

Every resistor and the floating capacitor of the lossy integrator return to the
input node, so the internal nodes sit at the input's DC level and no resistor
carries DC current. The ccii_buffer drives the ADC load from its low-impedance
x node.

```
             +----------------------- v2 -------------------------+
             v                                                    |
  in --> integrator_lossy (ccii_pos) --v1--> integrator (ccii_neg) --v2--> ccii_buffer --> out
   |      y = v2, R1 from x to in            y = v1, R2 from x to in       y = v2        x = out, 2 pF
   |      z = v1, Rq and C1 from z to in     z = v2, C2 from z to vss
   +-- return node of R1, Rq, C1 and R2
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| in | input | 0.32 V DC, 200 mVpp | signal, from a driver of 50 Ohm within 10 % (add series resistance to a lower-impedance driver) |
| out | output | in + offset | drives the ADC, 2 pF |
| t3 t2 t1 t0 | input, static | vss or vdd | trim code, t0 is the least significant bit |
| ibias | input | 10 uA into the pin | bench reference current |
| vdd, vss | supply | 1.08 V to 1.32 V | |

The trim code is chosen once per process corner at 27 C and 1.2 V with the
50 Ohm source, and then held across supply and temperature.

## Results

The filter core (both integrators with their resistors and banks) is drawn
and every row runs on its capacitance-only extraction, except where the table
says otherwise. The extracted figures come from the sign-off run of `.ci/run`
(`signoff run` on signoff/conveyor_lowpass.toml, and on filter_core.toml for
the core's own span) on commit bc2a1d5, the model rows of the extracted column
from that run's model bench. The schematic figures come from `make schematic-run`
(the same configuration with the core left on its schematic) on commit
b409010, before the conveyor rework, and were not rerun.
Rows marked open stand in `signoff/pending`. Where a row has four supply and
temperature points, the range over them is given. Each cell lists tt, slow_cold
and fast_hot.

| row | limit | schematic (b409010) | extracted | status |
|---|---|---|---|---|
| fc, MHz | 9.4 to 10.6 | 9.63-10.23, 9.58-10.34, 9.75-10.34 | 9.60-10.34, 9.63-10.44, 9.53-10.21 | met |
| fc through a 45 Ohm driver, MHz | 9.4 to 10.6 | 9.73-10.37, 9.69-10.46, 9.87-10.50 | 9.70-10.47, 9.72-10.56, 9.64-10.36 | met |
| fc through a 55 Ohm driver, MHz | 9.4 to 10.6 | 9.52-10.10, 9.47-10.21, 9.63-10.19 | 9.50-10.21, 9.54-10.32, 9.42-10.06 | met |
| fc over 30 seeds at the held code, mean -+ 3 sigma, MHz (tt) | 9.4 to 10.6 | 9.64-10.52 | 9.76-10.49 | met |
| gain at 1 MHz, dB | -0.5 to 0.5 | -0.28-0.07, -0.30-0.10, -0.26-0.07 | -0.20-0.21, -0.20-0.23, -0.20-0.18 | met |
| peaking, dB | at most 0.5 | 0.04, 0.05, 0.04 | 0.09, 0.11, 0.06 | met |
| trim code at 27 C, 1.2 V |  | 7, 2, 13 | 8, 3, 15 |  |
| trim span | at least 1.6667 | 1.726, 1.740, 1.690 | 1.700, 1.728, 1.648 | open |
| largest trim step, % | at most 4.5 | 4.32, 4.501, 4.14 | 4.34, 4.46, 4.08 | met |
| THD at 1 MHz, 200 mVpp, dB | at most -45 | -57.8, -48.6, -46.2 | -55.0, -56.3, -46.2 | met |
| THD at slow, 1.08 V, 125 C, dB | at most -45 | -45.4 | -49.0 | met |
| noise, 100 kHz to 20 MHz, uVrms | at most 250 | 197, 183, 220 | 189, 173, 211 | met |
| offset, mean -+ 3 sigma of 30 seeds, mV | -25 to 25 | -12.3 to 13.25 (tt only) | -13.1 to 10.8, 0.6 to 26.5, -34.5 to -12.2 | open (missed at slow_cold and fast_hot) |
| power, mW (tt) | at most 4 | 1.66 | 1.70 | met |
| headroom, mV (slow_cold) | at least 0 | -213.6 | 13.8 | met |
| function margin, dB | at least 0 | 0.44, 0.41, 0.49 | 0.47, 0.49, 0.47 | met |
| start-up, us | at most 5 | 0.38, 0.82, 0.26 | 0.45, 0.89, 0.29 | met |
| x overshoot, ccii_pos, % | at most 20 | 0.19, 0.14, 0.24 | 0.18, 0.15, 0.19 | met |
| x overshoot, ccii_pos at slow, 1.08 V, 125 C, % | at most 20 | 100 | 100 | open |
| x overshoot, ccii_neg, % | at most 20 | 0.22, 0.13, 0.33 | 0.24, 0.23, 0.25 | met |
| x overshoot, buffer, % | at most 20 | 0.23, 0.17, 0.35 | 0.20, 0.17, 0.21 | met |
| error budget against ngspice, largest error, % (conveyor block benches) | at most 20 | 6.3, 7.0, 5.9 | 13.8, 18.2, 10.9 | met |
| model fc against transistors, % | at most 3 | 0.35, 1.48, 1.70 | 1.77, 3.17, 0.47 | open |
| model trim span (the model's 16 codes) | at least 1.6667 | 1.778, 1.770, 1.718 | 1.756, 1.765, 1.662 | open |
| model THD at 1 MHz, 200 mVpp, dB (stretch) | at most -55 | -54.8, -45.0, -57.2 | -52.8, -49.8, -54.5 | missed, gates nothing |
| core trim span, drawn core alone at 27 C, 1.2 V (filter_core.toml) | at least 1.6667 |  | 1.701, 1.729, 1.648 | open |

Three kinds of row stay on the schematic. The step rows open a conveyor from
the filter and drive its y alone, which the flat extraction cannot do, so they
run a copy of the core's schematic that carries the extraction's capacitance
of every net, lumped to ground. The error budget compares the conveyors'
design equations with ngspice on each conveyor alone. The headroom row runs on
the extraction and finds each drawn finger group of a conveyor by its nets.

The trim span misses at fast by 1.1 %. The corners' largest steps differ by
a factor of 1.09, so a step within 4.5 % at slow leaves about 1.653 at fast.
The trim and headroom bench (`make trim-headroom`) puts that ratio on the
conveyors' x and mirror poles and the x inductance rather than on the wiring
of v1 and v2. C2 now has vss on its bottom plates and v2 a shorter route,
which cut 66 fF from v2, and the bank was refitted to the lighter wiring, but
the conveyor rework below took the span back (failure log). The step is kept
met. The codes held at 27 C and 1.2 V are 3, 8 and 15 at slow, tt and fast, so
the fast corner sits at the bank's last code. x of ccii_pos at slow, 1.08 V,
125 C follows 89.6 % of the y step, short of the 90 % at which a step counts as
followed, so its overshoot reads 100 %. The model's fc is 3.17 % from the
transistors' at slow and its own span 1.662 at fast, both just outside their
rows since the rework. The output offset misses 25 mV at slow_cold
(26.5 mV) and at fast_hot (34.5 mV), mean magnitude plus 3 sigma over the
30 seeds. Most of it is systematic, from the conveyors' PMOS mirrors (failure
log).

ccii_neg has no cascode under its gate node any more. Its PMOS mirror (T3 to
T6) runs at L = 0.5 um, so that T3's current follows its drain voltage less,
and its z sinks sit at half density on a gate line of their own (vbz), so that
they stay saturated at the trough of v2 at 125 C. Every transistor of the
conveyors and the bias tree then keeps 13.8 mV or more at slow, 1.08 V,
-40 C, and THD at fast_hot is -46.2 dB.

The fc bench also fits a second-order lowpass to the passband of each run. It
takes the points from the sweep's start to the -3 dB frequency, fits Q and the
natural frequency by least squares in dB, and fails if fewer than eight points
or a residual above 0.5 dB remain. The fitted Q is 0.696 at tt, 27 C and 1.2 V.
Over the four supply and temperature points it runs from 0.644 to 0.783 at tt,
0.649 to 0.788 at slow and 0.636 to 0.773 at fast, low at -40 C and high at
125 C, because the conveyors' excess phase rises with temperature (signoff sim
fc at the three corners, extracted core). The design's aims beyond the limits
(THD -48 dB, span 1.675 at a step of 4.45 %, fc spread 5 % at a fixed code, Q
within 0.707 +- 0.05) are listed with their figures in `signoff/pending`. The
aims of at most 230 uVrms of noise and 3 mW at tt are met.

The model of the filter takes each conveyor's measured parameters at the
corner (tracking error, current gain, port admittances, x and mirror poles, a
fitted tracking nonlinearity and noise) from block benches of the schematic
conveyors loaded with the extraction's capacitance of their inner nets, adds
the extraction's capacitance of its five nodes to the schematic's passives,
builds the filter's nodal equations and is compared with the transistors at
the chosen code. Its THD comes from the fitted DC tracking nonlinearity of each
conveyor alone. It leaves out what sets the transistors' THD at fast_hot: the
z sinks of ccii_neg (XI3 and XI4) leaving saturation at the signal trough, the
mirror's current gain against signal level, and every frequency-dependent
nonlinearity, so the model's THD is no predictor of the transistors' THD,
which the thd row measures. `make model-records` writes the model's 16-code
sweeps and its THD against amplitude and frequency at the three corners to
model/records.csv.

## Layout

`make layout` runs layout/filter_core.py, which draws the core with gdstk from
the kit's PCells (made one at a time by KLayout) into
build/layout/filter_core.gds, and then measures LU.b, the wide-metal spacing
rules and TV1.d (0.42 um of TopMetal1 round each TopVia1) with the project's
own scripts in layout/. The kit's DRC deck, run with its default rule tables
on the core, reports no TV1.d error for a via that reaches past the metal's
edge, so the script requires every via to lie inside the metal shrunk by
0.42 um. signoff/filter_core.toml judges the core alone: DRC with the kit's
deck, LVS against the circuits, a capacitance-only extraction and the core's
trim span. The core is 314 um by 379 um (118,800 um^2). The MIM array of both
banks, with its dummy ring and the switches, takes 312 um by 228 um; ccii_pos
86 um by 69 um; ccii_neg 142 um by 106 um; the resistor row 56 um by 20 um.
The bias tree and the buffer are not drawn.

## Sign-off

The project needs the `signoff` command of the machine. It runs every bench at
the typical, slow and fast corners of process, supply and temperature, with a
fixed-seed mismatch run for fc at tt and for the offset at all three corners,
and holds each figure to the
specification. For the drawn core it also requires zero DRC errors and an LVS
match. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Set-up and use

On a fresh machine the first command installs the Python packages, draws the
core and runs the main job on it at the typical corner alone (trimmed fc, gain,
function margin, noise and power, without the mismatch seeds). The second runs
the tests: the measurement tests, the sizing check,
`make layout` and `signoff run` on every configuration in `signoff/`.

```
python3 -m pip install -r requirements.txt && make
make test
```

`.ci/run` runs both for CI, the main job first, so a broken main job fails CI
as well. The whole run took 29 minutes on eight cores on commit bc2a1d5:
5 minutes for the main job and 17 for the sign-off run's specification rows,
most of them in the 30 mismatch seeds of fc at tt and of the offset at each of
the three corners. Each bench run solves the trim search's operating point
once and starts its other operating points from it (failure log). `make sizes`
prints the sizes that `design/sizing.py` derives from the gm/ID tables beside
those in `circuits/` and checks circuits/trim_bank.spice against its
generator, design/trim_bank.py. `make tables` rebuilds the tables, and `make
plots` redraws the datasheet's plots from the last runs. `signoff run` also
plants three circuit faults (tests/faults, each drawn into the layout too) and
checks that the startup, thd and model_trim_span rows catch them, and
filter_core.toml plants a dropped substrate tie, which the kit's DRC and the
project's LU.b script catch.

Longer runs are make targets outside CI, each writing its log in build/:

| target | run |
|---|---|
| schematic-run | the main configuration with the core on its schematic |
| model-records | the model's 16-code sweeps and THD against amplitude (1 MHz, 50 to 400 mVpp) and frequency (200 mVpp, 0.5 to 10 MHz) at the three corners, recorded in model/records.csv |
| psrr | supply rejection from 1 kHz to 100 MHz at the three corners |
| step | settling after full-scale input steps with 1 ns edges at the three corners |
| crossings | the short benches at four crossings of the supply and temperature ranges and at slow process with bcs passives and fast process with wcs passives |
| breakdown | the model's share of each conveyor parameter in fc's supply spread at the three corners, and in its mismatch spread over 30 seeds at tt |
| trim-headroom | the trim span and largest step at 27 C and 1.2 V from the transistors and from the model with each contribution switched off in turn, and the saturation margins of the integrator conveyors at the y and x peaks and troughs of the 1 MHz swing at -40 C and 125 C, at the three corners, gathered into one table |
| loopgain | each conveyor's internal loop gain through a Tian probe in T2's drain |
| stability-runs | the stability bench over 30 mismatch seeds at tt, and with 0.1 ns edges at the three corners |
| noise-contributions | each device's share of the output noise at the three corners |
| bank-hot | every trim code at fast_hot, 125 C and both supplies, with the current of each open switch |

## Contents

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; trim_bank.spice is written by design/trim_bank.py, the others are hand-written |
| layout | the core's layout script and the two rule scripts |
| benches | ngspice decks, the trim search and the measurement module |
| model | the filter's model, its bench, its records and the breakdown |
| design | gm/ID tables, their generator, the sizing script and the bank's generator |
| signoff | the configurations, the copy of the locked limits and the pending list |
| tests | tests of the measurement module, the model and the layout scripts, their input cases and the planted faults |
| doc | datasheet with its plots and their generator, design review, failure log and the changes to the architecture |
