function: 1 MHz and 50 MHz tones of 100 mVpp each
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source tone 0 sin(0 {vin_pp/4} 1meg 0 0 0)
vinterferer tone 0 sin({vin_dc} {vin_pp/4} 50meg 0 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 4u 0 0.2n
wrdata function.txt v(out) v(in)
.endc
.end
