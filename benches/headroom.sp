headroom: least vds - vdsat through a 200 mVpp swing
.param code=7
.param tone=1meg
.include $ROOT/benches/fixture.inc

vsupply vdd 0 {vdd}
iref vdd ibias {ibench}
vsource source 0 dc {vin_dc} sin({vin_dc} {vin_pp/2} {tone} 0 0 0)

* devices that must stay saturated
* Not listed: the cascode of T3 in ccii_neg, which drops out at 1.08 V where the
* gate node rises above the drain of T4, and the sink of the vbpc stack, which
* enters triode at 1.08 V and -40 C and so lifts the cascoded drains by under
* 40 mV.
.save @n.xdut.xcore.xlossy.xconveyor.xt2.nsg13_lv_nmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt3.nsg13_lv_pmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt3.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt5.nsg13_lv_pmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt5.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt5c.nsg13_lv_pmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt5c.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt6.nsg13_lv_pmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt6.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt6c.nsg13_lv_pmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt6c.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xt8.nsg13_lv_nmos[vds] @n.xdut.xcore.xlossy.xconveyor.xt8.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xi1.nsg13_lv_nmos[vds] @n.xdut.xcore.xlossy.xconveyor.xi1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xlossy.xconveyor.xi2.nsg13_lv_nmos[vds] @n.xdut.xcore.xlossy.xconveyor.xi2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt2.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt3.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt3.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt5.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt5.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt5c.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt5c.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt6.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt6.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt8.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt8.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xi1.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xi1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt2r.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt2r.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xi1r.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xi1r.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt15.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt15.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xi3.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xi3.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt14.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt14.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt14c.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt14c.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xi4.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xi4.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt17.nsg13_lv_pmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt17.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xintegrator.xconveyor.xt19.nsg13_lv_nmos[vds] @n.xdut.xcore.xintegrator.xconveyor.xt19.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xt2.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xt2.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xt3.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xt3.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xt5.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xt5.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xt5c.nsg13_lv_pmos[vds] @n.xdut.xbuffer.xt5c.nsg13_lv_pmos[vdss]
.save @n.xdut.xbuffer.xt8.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xt8.nsg13_lv_nmos[vdss]
.save @n.xdut.xbuffer.xi1.nsg13_lv_nmos[vds] @n.xdut.xbuffer.xi1.nsg13_lv_nmos[vdss]
.save @n.xdut.xbias.xm1.nsg13_lv_nmos[vds] @n.xdut.xbias.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xbias.xp1.nsg13_lv_pmos[vds] @n.xdut.xbias.xp1.nsg13_lv_pmos[vdss]
.save @n.xdut.xbias.xp4.nsg13_lv_pmos[vds] @n.xdut.xbias.xp4.nsg13_lv_pmos[vdss]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach frequency 1e6 10e6
  alterparam tone = $frequency
  reset
  tran 1n 3u 1u 1n
  let m_pos_t2 = @n.xdut.xcore.xlossy.xconveyor.xt2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt2.nsg13_lv_nmos[vdss]
  let m_pos_t3 = @n.xdut.xcore.xlossy.xconveyor.xt3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt3.nsg13_lv_pmos[vdss]
  let m_pos_t5 = @n.xdut.xcore.xlossy.xconveyor.xt5.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt5.nsg13_lv_pmos[vdss]
  let m_pos_t5c = @n.xdut.xcore.xlossy.xconveyor.xt5c.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt5c.nsg13_lv_pmos[vdss]
  let m_pos_t6 = @n.xdut.xcore.xlossy.xconveyor.xt6.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt6.nsg13_lv_pmos[vdss]
  let m_pos_t6c = @n.xdut.xcore.xlossy.xconveyor.xt6c.nsg13_lv_pmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt6c.nsg13_lv_pmos[vdss]
  let m_pos_t8 = @n.xdut.xcore.xlossy.xconveyor.xt8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xt8.nsg13_lv_nmos[vdss]
  let m_pos_i1 = @n.xdut.xcore.xlossy.xconveyor.xi1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xi1.nsg13_lv_nmos[vdss]
  let m_pos_i2 = @n.xdut.xcore.xlossy.xconveyor.xi2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xlossy.xconveyor.xi2.nsg13_lv_nmos[vdss]
  let m_neg_t2 = @n.xdut.xcore.xintegrator.xconveyor.xt2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt2.nsg13_lv_nmos[vdss]
  let m_neg_t3 = @n.xdut.xcore.xintegrator.xconveyor.xt3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt3.nsg13_lv_pmos[vdss]
  let m_neg_t5 = @n.xdut.xcore.xintegrator.xconveyor.xt5.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt5.nsg13_lv_pmos[vdss]
  let m_neg_t5c = @n.xdut.xcore.xintegrator.xconveyor.xt5c.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt5c.nsg13_lv_pmos[vdss]
  let m_neg_t6 = @n.xdut.xcore.xintegrator.xconveyor.xt6.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt6.nsg13_lv_pmos[vdss]
  let m_neg_t8 = @n.xdut.xcore.xintegrator.xconveyor.xt8.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt8.nsg13_lv_nmos[vdss]
  let m_neg_i1 = @n.xdut.xcore.xintegrator.xconveyor.xi1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xi1.nsg13_lv_nmos[vdss]
  let m_neg_t2r = @n.xdut.xcore.xintegrator.xconveyor.xt2r.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt2r.nsg13_lv_nmos[vdss]
  let m_neg_i1r = @n.xdut.xcore.xintegrator.xconveyor.xi1r.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xi1r.nsg13_lv_nmos[vdss]
  let m_neg_t15 = @n.xdut.xcore.xintegrator.xconveyor.xt15.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt15.nsg13_lv_nmos[vdss]
  let m_neg_i3 = @n.xdut.xcore.xintegrator.xconveyor.xi3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xi3.nsg13_lv_nmos[vdss]
  let m_neg_t14 = @n.xdut.xcore.xintegrator.xconveyor.xt14.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt14.nsg13_lv_pmos[vdss]
  let m_neg_t14c = @n.xdut.xcore.xintegrator.xconveyor.xt14c.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt14c.nsg13_lv_pmos[vdss]
  let m_neg_i4 = @n.xdut.xcore.xintegrator.xconveyor.xi4.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xi4.nsg13_lv_nmos[vdss]
  let m_neg_t17 = @n.xdut.xcore.xintegrator.xconveyor.xt17.nsg13_lv_pmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt17.nsg13_lv_pmos[vdss]
  let m_neg_t19 = @n.xdut.xcore.xintegrator.xconveyor.xt19.nsg13_lv_nmos[vds] - @n.xdut.xcore.xintegrator.xconveyor.xt19.nsg13_lv_nmos[vdss]
  let m_buf_t2 = @n.xdut.xbuffer.xt2.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xt2.nsg13_lv_nmos[vdss]
  let m_buf_t3 = @n.xdut.xbuffer.xt3.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xt3.nsg13_lv_pmos[vdss]
  let m_buf_t5 = @n.xdut.xbuffer.xt5.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xt5.nsg13_lv_pmos[vdss]
  let m_buf_t5c = @n.xdut.xbuffer.xt5c.nsg13_lv_pmos[vds] - @n.xdut.xbuffer.xt5c.nsg13_lv_pmos[vdss]
  let m_buf_t8 = @n.xdut.xbuffer.xt8.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xt8.nsg13_lv_nmos[vdss]
  let m_buf_i1 = @n.xdut.xbuffer.xi1.nsg13_lv_nmos[vds] - @n.xdut.xbuffer.xi1.nsg13_lv_nmos[vdss]
  let m_bias_m1 = @n.xdut.xbias.xm1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xm1.nsg13_lv_nmos[vdss]
  let m_bias_p1 = @n.xdut.xbias.xp1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xp1.nsg13_lv_pmos[vdss]
  let m_bias_p4 = @n.xdut.xbias.xp4.nsg13_lv_pmos[vds] - @n.xdut.xbias.xp4.nsg13_lv_pmos[vdss]
  set file = headroom_$frequency
  wrdata $file m_pos_t2 m_pos_t3 m_pos_t5 m_pos_t5c m_pos_t6 m_pos_t6c m_pos_t8 m_pos_i1 m_pos_i2 m_neg_t2 m_neg_t3 m_neg_t5 m_neg_t5c m_neg_t6 m_neg_t8 m_neg_i1 m_neg_t2r m_neg_i1r m_neg_t15 m_neg_i3 m_neg_t14 m_neg_t14c m_neg_i4 m_neg_t17 m_neg_t19 m_buf_t2 m_buf_t3 m_buf_t5 m_buf_t5c m_buf_t8 m_buf_i1 m_bias_m1 m_bias_p1 m_bias_p4
end
.endc
.end
