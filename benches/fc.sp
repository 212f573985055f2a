fc: small-signal response with the chosen trim code
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1

* the operating point starts from gmin stepping: at slow, 1.08 V, -40 C with the
* 55 Ohm driver the direct iteration ran into NaN, and no stepping recovered from it
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e8
wrdata fc.txt v(out)
.endc
.end
