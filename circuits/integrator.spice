* integrator: ccii_neg with R2 to in and C2 to vss

.subckt integrator in v1 v2 t3 t2 t1 t0 vbn vbpc vdd vss
Xconveyor v1 x2 v2 vbn vbpc vdd vss ccii_neg
XR2A x2 r2a vss rppd w=4u l=4.89u b=0 ps=0.18u $ three units of 335 Ohm
XR2B r2a r2b vss rppd w=4u l=4.89u b=0 ps=0.18u
XR2C r2b in vss rppd w=4u l=4.89u b=0 ps=0.18u
XC2 vss v2 t3 t2 t1 t0 vss trim_bank_grounded
.ends
