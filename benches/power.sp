power: idle supply power of the conveyor lowpass
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 {vin_dc}

.control
set num_threads=1
tran 10n 4u
meas tran idd avg i(vsupply) from=3u to=4u
let power_mw = -idd*vdd*1e3
echo power_mw = $&power_mw
.endc
.end
