* integrator_lossy: ccii_pos with R1, Rq and C1, all returned to in

.subckt integrator_lossy in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
Xconveyor v2 x1 v1 vbn vbp vbpc vdd vss ccii_pos
XR1 x1 in vss rppd w=4u l=15.2u b=0 ps=0.18u
XRQ v1 in vss rppd w=4u l=10.3u b=0 ps=0.18u
XC1 v1 in t3 t2 t1 t0 vss trim_bank
XW1 x1 vss cparasitic c=20f
XW2 v1 vss cparasitic c=30f
.ends
