offset: output minus input at DC after settling
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}

.control
set num_threads=1
tran 10n 4u
meas tran out_dc avg v(out) from=3u to=4u
meas tran in_dc avg v(in) from=3u to=4u
let offset_mv = (out_dc - in_dc)*1e3
echo offset_mv = $&offset_mv
.endc
.end
