startup: supply and bench current ramped from zero
.param code=7
.param bias_delay=0
.include $ROOT/benches/fixture.inc

vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias pwl(0 0 {bias_delay} 0 {bias_delay+1u} {ibench})
vsource source 0 {vin_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 20u 0 5n
wrdata startup.txt v(out) v(in)
.endc
.end
