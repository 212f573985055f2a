thd: 1 MHz, 200 mVpp through the 50 ohm source
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} sin({vin_dc} {vin_pp/2} 1meg 0 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6u 0 1n
wrdata thd.txt v(out)
.endc
.end
