noise_devices: output noise of each device
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1

.control
set num_threads=1
set filetype=ascii
noise v(out) vsource dec 40 100k 25meg 1
setplot noise1
write noise_devices.raw
.endc
.end
