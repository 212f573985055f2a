noise: output noise from 100 kHz to 20 MHz
.param code=7
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource dec 40 100k 25meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
