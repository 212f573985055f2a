* integrator_lossy: ccii_pos with R1, Rq and C1, all returned to in

.subckt integrator_lossy in v1 v2 t3 t2 t1 t0 vbn vbpc vdd vss
Xconveyor v2 x1 v1 vbn vbpc vdd vss ccii_pos
XR1A x1 r1a vss rppd w=4u l=4.89u b=0 ps=0.18u $ three units of 335 Ohm
XR1B r1a r1b vss rppd w=4u l=4.89u b=0 ps=0.18u
XR1C r1b in vss rppd w=4u l=4.89u b=0 ps=0.18u
XRQA v1 rqa vss rppd w=4u l=4.89u b=0 ps=0.18u $ two units, Rq of two thirds of R1
XRQB rqa in vss rppd w=4u l=4.89u b=0 ps=0.18u
XC1 v1 in t3 t2 t1 t0 vss trim_bank
.ends
