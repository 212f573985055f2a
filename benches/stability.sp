stability: x of each conveyor for a 20 mV y step, in circuit
.param code=7
.include $ROOT/benches/levels.inc
.include $ROOT/circuits/integrator_lossy.spice
.include $ROOT/circuits/integrator.spice
.param step=20m
.param edge=1n

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}
rsource source in {rsource}
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
Xbias ibias vbn vbpc vdd 0 bias_tree

* y steps through the source impedance
vstep step 0 pwl(0 {vin_dc} 100n {vin_dc} {100n+edge} {vin_dc+step})
rstep1 step y1 {rsource}
rstep2 step y2 {rsource}
rstep3 step y3 {rsource}

* each conveyor with its loads; z2 is held at DC by a bench resistor
Xlossy in z1 y1 t3 t2 t1 t0 vbn vbpc vdd 0 integrator_lossy
Xintegrator in y2 z2 t3 t2 t1 t0 vbn vbpc vdd 0 integrator
rhold z2 source 1meg
Xbuffer y3 x3 vbn vbpc vdd 0 ccii_buffer
cload x3 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 400n 0 0.05n
wrdata stability.txt v(xlossy.x1) v(xintegrator.x2) v(x3)
.endc
.end
