fc: small-signal response with the chosen trim code
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e8
wrdata fc.txt v(out)
.endc
.end
