* integrator: ccii_neg with R2 to in and C2 to vss

.subckt integrator in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
Xconveyor v1 x2 v2 vbn vbp vbpc vdd vss ccii_neg
XR2 x2 in vss rppd w=4u l=15.2u b=0 ps=0.18u
XC2 vss v2 t3 t2 t1 t0 vss trim_bank
XW1 x2 vss cparasitic c=20f
XW2 v2 vss cparasitic c=30f
.ends
