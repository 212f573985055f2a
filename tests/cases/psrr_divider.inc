* a divider from the supply with a pole at 1 MHz, and the trim pins as the fixture drives them
.param vdd=1.2
.param vin_dc=0.32
.param ibench=10u
rsource source in 50
rin in 0 1k
rbias ibias 0 10k
rtop vdd out 3k
rbottom out 0 1k
cout out 0 212.2066p
vt3 t3 0 {vdd*floor(code/8)}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
