* conveyor_lowpass with a resistor from in to out, which the model has no place for

.subckt conveyor_lowpass in out t3 t2 t1 t0 ibias vdd vss
Xbias ibias vbn vbp vbpc vdd vss bias_tree
Xcore in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss filter_core
Xbuffer v2 out vbn vbp vbpc vdd vss ccii_buffer
XW1 in vss cparasitic c=30f
XR9 in out vss rppd w=4u l=15.2u b=0 ps=0.18u
.ends
