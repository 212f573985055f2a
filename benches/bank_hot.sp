bank_hot: every trim code at the point's supply and temperature
.param code=0
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply
echo bank_vdd = $supply
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let level3 = $supply*floor(code/8)
  let level2 = $supply*(floor(code/4)-2*floor(code/8))
  let level1 = $supply*(floor(code/2)-2*floor(code/4))
  let level0 = $supply*(code-2*floor(code/2))
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  * switches
  ac dec 20 1e5 1e8
  set file = bank_sweep_$k
  wrdata $file v(out)
  ac lin 1 10meg 10meg
  set file = bank_bits_$k
  * bits
end
.endc
.end
