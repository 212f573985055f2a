* source impedance, load, trim pins and the filter
.include $ROOT/benches/levels.inc
.include $ROOT/circuits/conveyor_lowpass.spice

rsource source in {rsource}
cload out 0 {cload}
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
Xdut in out t3 t2 t1 t0 ibias vdd 0 conveyor_lowpass
