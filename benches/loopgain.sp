loopgain: each conveyor's internal loop broken by a Tian probe in T2's drain, in circuit
.param code=7
.include $ROOT/benches/levels.inc
.include $ROOT/circuits/integrator_lossy.spice
.include $ROOT/circuits/integrator.spice

* The bench script types out each conveyor with T2's drain moved to node
* loop_output, a 0 V source vloop from loop_output to d4 and a current source
* iloop into loop_output. Node d4 drives only gates and the T4 diode, so every
* path around the loop, through T3 into g and through T5 and the y return
* alike, reaches d4 through this one wire. A break at T3 would leave the y
* return closed.
.param loop_pos_v=0 loop_pos_i=0
.param loop_neg_v=0 loop_neg_i=0
.param loop_buffer_v=0 loop_buffer_i=0

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}
rsource source in {rsource}
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
Xbias ibias vbn vbpc vdd 0 bias_tree

* y held at the input level through the source impedance
ry1 source y1 {rsource}
ry2 source y2 {rsource}
ry3 source y3 {rsource}

* each conveyor with its loads, as in the stability bench
Xlossy in z1 y1 t3 t2 t1 t0 vbn vbpc vdd 0 integrator_lossy
Xintegrator in y2 z2 t3 t2 t1 t0 vbn vbpc vdd 0 integrator
rhold z2 source 1meg
Xbuffer y3 x3 vbn vbpc vdd 0 ccii_buffer
cload x3 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage run, then current run, for each conveyor
alterparam loop_pos_v=1
reset
ac dec 20 1k 10g
wrdata loopgain_pos_voltage.txt v(xlossy.xconveyor.loop_output) v(xlossy.xconveyor.d4) i(v.xlossy.xconveyor.vloop)
alterparam loop_pos_v=0
alterparam loop_pos_i=1
reset
ac dec 20 1k 10g
wrdata loopgain_pos_current.txt v(xlossy.xconveyor.loop_output) v(xlossy.xconveyor.d4) i(v.xlossy.xconveyor.vloop)
alterparam loop_pos_i=0

alterparam loop_neg_v=1
reset
ac dec 20 1k 10g
wrdata loopgain_neg_voltage.txt v(xintegrator.xconveyor.loop_output) v(xintegrator.xconveyor.d4) i(v.xintegrator.xconveyor.vloop)
alterparam loop_neg_v=0
alterparam loop_neg_i=1
reset
ac dec 20 1k 10g
wrdata loopgain_neg_current.txt v(xintegrator.xconveyor.loop_output) v(xintegrator.xconveyor.d4) i(v.xintegrator.xconveyor.vloop)
alterparam loop_neg_i=0

alterparam loop_buffer_v=1
reset
ac dec 20 1k 10g
wrdata loopgain_buffer_voltage.txt v(xbuffer.loop_output) v(xbuffer.d4) i(v.xbuffer.vloop)
alterparam loop_buffer_v=0
alterparam loop_buffer_i=1
reset
ac dec 20 1k 10g
wrdata loopgain_buffer_current.txt v(xbuffer.loop_output) v(xbuffer.d4) i(v.xbuffer.vloop)
.endc
.end
