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

All figures are from `signoff run signoff/conveyor_lowpass.toml` on the
schematic (no layout is drawn yet), with the circuits of the commit that last
changed this table. Rows marked open stand in `signoff/pending`. Where a row
has four supply and temperature points, the range over them is given.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| fc, MHz | 9.4 to 10.6 | 9.50 to 10.18 | 9.51 to 10.27 | 9.59 to 10.28 | met |
| fc through a 45 Ohm driver, MHz | 9.4 to 10.6 | 9.60 to 10.32 | 9.60 to 10.39 | 9.71 to 10.43 | met |
| fc through a 55 Ohm driver, MHz | 9.4 to 10.6 | 9.398 to 10.05 | 9.40 to 10.15 | 9.48 to 10.13 | open |
| fc over 30 seeds at the held code, mean -+ 3 sigma, MHz | 9.4 to 10.6 | 9.49 to 10.57 | | | met |
| gain at 1 MHz, dB | -0.5 to 0.5 | -0.27 to 0.08 | -0.28 to 0.10 | -0.25 to 0.07 | met |
| peaking, dB | at most 0.5 | 0.06 | 0.07 | 0.05 | met |
| trim code at 27 C, 1.2 V | | 6 | 1 | 12 | |
| trim span | at least 1.6667 | 1.705 | 1.712 | 1.678 | met |
| trim step, % | at most 4.5 | 4.30 | 4.40 | 4.10 | met |
| THD at 1 MHz, 200 mVpp, dB | at most -45 | -58.1 | -48.7 | -46.5 | met |
| THD at slow, 1.08 V, 125 C, dB | at most -45 | | -45.6 | | met |
| noise, 100 kHz to 20 MHz, uVrms | at most 250 | 194 | 180 | 216 | met |
| offset, 3 sigma statistic of 30 seeds, mV | -25 to 25 | 18.4 | | | met |
| power, mW | at most 4 | 1.66 | | | met |
| headroom, mV | at least 0 | | -213.6 | | open |
| function margin, dB | at least 0 | 0.44 | 0.41 | 0.49 | met |
| x overshoot, ccii_pos, % | at most 20 | 0.19 | 0.14 | 0.24 | met |
| x overshoot, ccii_pos at slow, 1.08 V, 125 C, % | at most 20 | | 100 | | open |
| x overshoot, ccii_neg, % | at most 20 | 0.21 | 0.13 | 0.32 | met |
| x overshoot, buffer, % | at most 20 | 0.22 | 0.17 | 0.34 | met |
| start-up, us | at most 5 | 0.39 | 0.85 | 0.26 | met |
| error budget against ngspice, largest error, % | at most 20 | 6.1 | 7.0 | 5.7 | met |
| model fc against transistors, % | at most 3 | 0.33 | 1.44 | 1.70 | met |
| model THD at 1 MHz, 200 mVpp, dB (stretch) | at most -55 | -55.0 | -45.2 | -57.4 | missed, gates nothing |

The headroom row reads -213.6 mV in T3P of ccii_neg, which cannot be
saturated at 1.08 V and is kept for THD at fast_hot. Every other transistor
keeps 15 mV or more. The x overshoot at slow, 1.08 V, 125 C reads 100 %
because x of ccii_pos follows 89.7 % of the y step, short of the 90 % at
which a step counts as followed. The offset of 18.4 mV has a mean of
-0.6 mV and a sigma of 6.0 mV, most of it from ccii_neg.

At a fixed code fc spreads by 7.1 %, 8.0 % and 7.1 % over the four supply and
temperature points at tt, slow and fast (runs of the filter at the corners'
codes, outside the benches), and the trim step is up to 4.4 %, so the fc rows
keep only 1 % to 3 % to their limits and the 55 Ohm driver row misses by
2 kHz. The spread comes mostly from the conveyors' tracking error, which
falls as the supply rises (see the failure log). All of these rows are judged
on the schematic and will be judged again on the extracted core.

The model of the filter takes each conveyor's measured parameters at the
corner (tracking error, current gain, port admittances, x and mirror poles, a
fitted tracking nonlinearity and noise), builds the filter's nodal equations
and is compared with the transistors at the chosen code. Its THD comes from
the fitted tracking nonlinearity alone, so it is no predictor of the
transistors' THD, which the thd row measures.

## Sign-off

The project needs the `signoff` command of the machine. It runs every bench at
the typical, slow and fast corners of process, supply and temperature, with a
fixed-seed mismatch run for the offset, and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Set-up and use

On a fresh machine the first command installs the Python packages and runs the
main job at the typical corner (trimmed fc, gain, function margin, noise and
power). The second runs the tests: the measurement tests, the sizing check and
`signoff run` on every configuration in `signoff/`.

```
python3 -m pip install -r requirements.txt && make
make test
```

`.ci/run` does the same for CI. `make sizes` prints the sizes that
`design/sizing.py` derives from the gm/ID tables beside those in `circuits/`,
`make tables` rebuilds the tables, and `make plots` redraws the datasheet's
plots from the last sign-off run. `signoff run` also plants two circuit faults
in copies of the project (tests/faults) and checks that the startup and thd
rows catch them.

Longer runs are make targets outside CI, each writing its log in build/:

| target | run |
|---|---|
| crossings | the short benches at four crossings of the supply and temperature ranges and at slow process with bcs passives and fast process with wcs passives |
| breakdown | the model's share of each conveyor parameter in fc's supply spread at the three corners, and in its mismatch spread over 30 seeds at tt |
| loopgain | each conveyor's internal loop gain through a Tian probe in T2's drain |
| stability-runs | the stability bench over 30 mismatch seeds at tt, and with 0.1 ns edges at the three corners |
| noise-contributions | each device's share of the output noise at the three corners |
| bank-hot | every trim code at fast_hot, 125 C and both supplies, with the current of each open switch |
| step | settling after full-scale input steps with 1 ns edges at the three corners |

## Contents

| folder | contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block |
| benches | ngspice decks, the trim search and the measurement module |
| design | gm/ID tables, their generator and the sizing script |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | tests of the measurement module and their input cases |
| doc | datasheet with its plots and their generator, design review, failure log and the changes to the architecture |
