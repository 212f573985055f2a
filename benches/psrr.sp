psrr: supply rejection with the chosen trim code
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 dc {vdd} ac 1
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a trim pin that is high is tied to vdd, so it carries the supply's ripple too
let high3 = @vt3[dc]/@vsupply[dc]
let high2 = @vt2[dc]/@vsupply[dc]
let high1 = @vt1[dc]/@vsupply[dc]
let high0 = @vt0[dc]/@vsupply[dc]
alter @vt3[acmag] = high3
alter @vt2[acmag] = high2
alter @vt1[acmag] = high1
alter @vt0[acmag] = high0

ac dec 40 1e3 1e8
wrdata psrr.txt v(out) v(vdd) v(t3) v(t2) v(t1) v(t0)
.endc
.end
