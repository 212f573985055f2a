* conveyor_lowpass without its output buffer

.subckt conveyor_lowpass in out t3 t2 t1 t0 ibias vdd vss
Xbias ibias vbn vbp vbpc vdd vss bias_tree
Xcore in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss filter_core
XW1 in vss cparasitic c=30f
.ends
