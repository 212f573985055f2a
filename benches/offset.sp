offset: output minus input at DC after settling
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 10n 4u
wrdata offset.txt v(in) v(out)
.endc
.end
