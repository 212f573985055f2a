budget: each conveyor with its in-circuit loads, against its design equations
.param code=7
.include $ROOT/benches/levels.inc

* The budget compares its design equations with ngspice at one operating point,
* so it needs no trim search: the banks are held at code 7, the middle of the range.
vsupply vdd 0 {vdd}
vsource in 0 {vin_dc}
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* Each bench is one conveyor with the loads of its level and a bias tree of its
* own. Its y is driven through the source resistance, an AC current can enter
* its x pin, and an AC source can sit in series with its z pin. vmx and vmz
* read the x and z currents. The bias tree stays in, because the impedance of
* the cascode line lowers the mirror pole of ccii_pos by about a quarter.

* ccii_pos with R1 on x and Rq and C1 on z, returned to in, as in integrator_lossy
.subckt pos_bench in t3 t2 t1 t0 vdd ydrive=0 xdrive=0 zdrive=0
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy ys in dc 0 ac {ydrive}
ry ys y {rsource}
Xc y xc zc vbn vbpc vdd 0 ccii_pos
ix in xc dc 0 ac {xdrive}
vmx xc x dc 0
XR1A x r1a 0 rppd w=4u l=4.89u b=0 ps=0.18u
XR1B r1a r1b 0 rppd w=4u l=4.89u b=0 ps=0.18u
XR1C r1b in 0 rppd w=4u l=4.89u b=0 ps=0.18u
XW1 x 0 cparasitic c=20f
vmz zc z dc 0 ac {zdrive}
XRQA z rqa 0 rppd w=4u l=4.89u b=0 ps=0.18u
XRQB rqa in 0 rppd w=4u l=4.89u b=0 ps=0.18u
XC1 z in t3 t2 t1 t0 0 trim_bank
XW2 z 0 cparasitic c=30f
.ends

* ccii_neg with R2 on x, as in integrator
* In the filter the loop holds z2 at the common mode, so the bench holds it at
* in. C2 would then be shorted, and it is left out.
.subckt neg_bench in t3 t2 t1 t0 vdd ydrive=0 xdrive=0 zdrive=0
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy ys in dc 0 ac {ydrive}
ry ys y {rsource}
Xc y xc zc vbn vbpc vdd 0 ccii_neg
ix in xc dc 0 ac {xdrive}
vmx xc x dc 0
XR2A x r2a 0 rppd w=4u l=4.89u b=0 ps=0.18u
XR2B r2a r2b 0 rppd w=4u l=4.89u b=0 ps=0.18u
XR2C r2b in 0 rppd w=4u l=4.89u b=0 ps=0.18u
XW1 x 0 cparasitic c=20f
vmz zc in dc 0 ac {zdrive}
.ends

* ccii_buffer with the 2 pF load on x
.subckt buffer_bench in t3 t2 t1 t0 vdd ydrive=0 xdrive=0
iref vdd ibias {ibench}
Xbias ibias vbn vbpc vdd 0 bias_tree
vy ys in dc 0 ac {ydrive}
ry ys y {rsource}
Xc y xc vbn vbpc vdd 0 ccii_buffer
ix in xc dc 0 ac {xdrive}
vmx xc x dc 0
cload x 0 {cload}
.ends

Xpos_y in t3 t2 t1 t0 vdd pos_bench ydrive=1
Xpos_x in t3 t2 t1 t0 vdd pos_bench xdrive=1
Xpos_z in t3 t2 t1 t0 vdd pos_bench zdrive=1

Xneg_y in t3 t2 t1 t0 vdd neg_bench ydrive=1
Xneg_x in t3 t2 t1 t0 vdd neg_bench xdrive=1
Xneg_z in t3 t2 t1 t0 vdd neg_bench zdrive=1

Xbuffer_y in t3 t2 t1 t0 vdd buffer_bench ydrive=1
Xbuffer_x in t3 t2 t1 t0 vdd buffer_bench xdrive=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 20g
* budget.py adds the wrdata line and a print for every device value
.endc
.end
