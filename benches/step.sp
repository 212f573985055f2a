step: full-scale input steps with 1 ns edges
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 pwl(0 {vin_dc-vin_pp/2} 2u {vin_dc-vin_pp/2} 2.001u {vin_dc+vin_pp/2} 5u {vin_dc+vin_pp/2} 5.001u {vin_dc-vin_pp/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 1n
wrdata step.txt v(out) v(in)
.endc
.end
