core_trim: trim span of the drawn core, the filter at codes 0 and 15
.param code=0
.include $ROOT/benches/levels.inc
.include $ROOT/circuits/conveyor_lowpass.spice
* the bias tree and the buffer stay schematics of the bench around the drawn core
.include $ROOT/circuits/bias_tree.spice
.include $ROOT/circuits/ccii_buffer.spice

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1
rsource source in {rsource}
cload out 0 {cload}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
Xdut in out t3 t2 t1 t0 ibias vdd 0 conveyor_lowpass

.control
set num_threads=1
op
let supply = v(vdd)
set supply_level = $&supply
ac dec 50 1e5 1e8
meas ac low_gain find vdb(out) at=1e5
let corner = low_gain - 3
meas ac fc_code0 when vdb(out)=$&corner fall=1
* vectors stay in the plot of their own analysis, so the first figure is carried as a variable
set fc_first = $&fc_code0
alter vt3 dc = $supply_level
alter vt2 dc = $supply_level
alter vt1 dc = $supply_level
alter vt0 dc = $supply_level
ac dec 50 1e5 1e8
meas ac high_gain find vdb(out) at=1e5
let corner = high_gain - 3
meas ac fc_code15 when vdb(out)=$&corner fall=1
let span = $fc_first/fc_code15
let fc0 = $fc_first/1e6
let fc15 = fc_code15/1e6
echo fc_code0_mhz = $&fc0
echo fc_code15_mhz = $&fc15
echo trim_span = $&span
.endc
.end
