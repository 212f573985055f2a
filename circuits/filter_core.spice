* filter_core: the two integrators, the drawn block

.subckt filter_core in v2 t3 t2 t1 t0 vbn vbpc vdd vss
Xlossy in v1 v2 t3 t2 t1 t0 vbn vbpc vdd vss integrator_lossy
Xintegrator in v1 v2 t3 t2 t1 t0 vbn vbpc vdd vss integrator
.ends
