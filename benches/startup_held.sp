startup_held: supply up, z2 released from a rail
.param code=7
.param z2_start=0
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}
* a 100 GOhm shunt on every node lets the held operating point converge at tt and
* slow; without it ngspice fell back to the transient op, which drops the .ic
.option rshunt=1e11
.ic v(xdut.v2)={z2_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 5n
wrdata startup_held.txt v(out) v(in) v(xdut.v2)
.endc
.end
