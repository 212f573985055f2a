headroom: least vds - vdsat through a 200 mVpp swing
.param code=7
.param tone=1meg
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} sin({vin_dc} {vin_pp/2} {tone} 0 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach frequency 1e6 10e6
  alterparam tone = $frequency
  reset
  tran 1n 3u 1u 1n
  set file = headroom_$frequency
end
.endc
.end
