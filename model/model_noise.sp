model_noise: noise of each conveyor with y and z held and x open
.include $ROOT/benches/levels.inc

vsupply vdd 0 {vdd}
vsource in 0 dc {vin_dc} ac 1

* Sources hold y and z at the common mode, and H sources copy their currents
* into voltages without adding noise. With x open, the noise at x is the
* conveyor's own x voltage noise. Each bench has a bias tree of its own.
.subckt pos_noise in vdd
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy y in dc 0
Xc y x z vbn vbpc vdd 0 ccii_pos
vz z in dc 0
hy ny 0 vy 1
hz nz 0 vz 1
.ends

.subckt neg_noise in vdd
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy y in dc 0
Xc y x z vbn vbpc vdd 0 ccii_neg
vz z in dc 0
hy ny 0 vy 1
hz nz 0 vz 1
.ends

.subckt buffer_noise in vdd
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy y in dc 0
Xc y x vbn vbpc vdd 0 ccii_buffer
hy ny 0 vy 1
.ends

Xpos in vdd pos_noise
Xneg in vdd neg_noise
Xbuffer in vdd buffer_noise

* each analysis leaves its spectrum in the plot before the current one
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xpos.x) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_pos_x.txt onoise_spectrum
noise v(xpos.ny) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_pos_y.txt onoise_spectrum
noise v(xpos.nz) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_pos_z.txt onoise_spectrum
noise v(xneg.x) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_neg_x.txt onoise_spectrum
noise v(xneg.ny) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_neg_y.txt onoise_spectrum
noise v(xneg.nz) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_neg_z.txt onoise_spectrum
noise v(xbuffer.x) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_buffer_x.txt onoise_spectrum
noise v(xbuffer.ny) vsource dec 40 100k 25meg
setplot previous
wrdata model_noise_buffer_y.txt onoise_spectrum
.endc
.end
