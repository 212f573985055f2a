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
changed this table. Rows marked open stand in `signoff/pending`.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| fc, MHz (four supply and temperature points) | 9.4 to 10.6 | 9.69 to 10.40 | 9.61 to 10.48 | 9.81 to 10.49 | met |
| fc through a 45 Ohm driver, MHz | 9.4 to 10.6 | 9.79 to 10.53 | 9.70 to 10.60 | 9.92 to 10.64 | open |
| fc through a 55 Ohm driver, MHz | 9.4 to 10.6 | 9.58 to 10.27 | 9.52 to 10.36 | 9.70 to 10.34 | met |
| gain at 1 MHz, dB | -0.5 to 0.5 | -0.28 to 0.08 | -0.28 to 0.19 | -0.26 to 0.05 | met |
| peaking, dB | at most 0.5 | 0.11 | 0.13 | 0.10 | met |
| trim code at 27 C, 1.2 V | | 5 | 0 | 11 | |
| trim span | at least 1.6667 | 1.699 | 1.706 | 1.674 | met |
| trim step, % | at most 4.5 | 4.27 | 4.36 | 4.08 | met |
| THD at 1 MHz, 200 mVpp, dB | at most -45 | -50.2 | -56.9 | -45.6 | met |
| noise, 100 kHz to 20 MHz, uVrms | at most 250 | 196 | 183 | 219 | met |
| offset, 3 sigma statistic of 30 seeds, mV | -25 to 25 | 24.0 | | | met |
| power, mW | at most 4 | 1.66 | | | met |
| headroom, mV | at least 0 | | 0.8 | | met |
| function margin, dB | at least 0 | 0.46 | 0.38 | 0.48 | met |
| x overshoot, ccii_pos, % | at most 20 | 0.19 | 0.13 | 0.27 | met |
| x overshoot, ccii_neg, % | at most 20 | 0.21 | 0.09 | 0.37 | met |
| x overshoot, buffer, % | at most 20 | 0.29 | 0.22 | 0.46 | met |
| start-up, us | at most 5 | 0.38 | 0.88 | 0.27 | met |
| error budget against ngspice, largest error, % | at most 20 | 0.08 | 0.08 | 0.23 | met |
| model fc against transistors, % | at most 3 | 0.25 | 1.34 | 1.31 | met |
| model THD at 1 MHz, 200 mVpp, dB (stretch) | at most -55 | -50.6 | -48.5 | -57.8 | missed, gates nothing |

Several rows are met with little margin (fc at the slow corner, headroom, the
offset statistic and THD at fast_hot), and all of them are judged on the
schematic, so they will be judged again on the extracted core.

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
`make tables` rebuilds the tables, and `make crossings` runs the short benches
at four crossings of the supply and temperature ranges, and `make plots`
redraws the datasheet's plots from the last sign-off run. `signoff run` also
plants two circuit faults in copies of the project (tests/faults) and checks
that the startup and thd rows catch them.

## Contents

| folder | contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block |
| benches | ngspice decks, the trim search and the measurement module |
| design | gm/ID tables, their generator and the sizing script |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | tests of the measurement module and their input cases |
| doc | datasheet with its plots and their generator, design review, failure log and the changes to the architecture |
