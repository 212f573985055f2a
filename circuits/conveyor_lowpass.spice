* conveyor_lowpass: 10 MHz second-order Butterworth lowpass

.subckt conveyor_lowpass in out t3 t2 t1 t0 ibias vdd vss
Xbias ibias vbn vbpc vdd vss bias_tree
Xcore in v2 t3 t2 t1 t0 vbn vbpc vdd vss filter_core
Xbuffer v2 out vbn vbpc vdd vss ccii_buffer
XW1 in vss cparasitic c=30f
.ends
