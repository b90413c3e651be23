bias_start: wurx_bias start-up on an enable step and on a slow supply ramp

* ENABLE STEP
Vsup_e vdd_e 0 {vdd}
Iref_e vdd_e iref_e 10u
Rref_e vdd_e iref_e 10Meg
Ven_e en_src_e 0 PULSE(0 {vdd} 0.1u 100p 100p 100u 200u)
Ren_e en_src_e en_e 1k
xbias_e iref_e en_e vg_cg_e ib_cs_e ib_fvf_p_e ib_fvf_n_e ib_tia_e vcm_e settle_e vdd_e 0 wurx_bias

* SUPPLY RAMP
Vsup_r vdd_r 0 PWL(0 0 10u {vdd})
Iref_r vdd_r iref_r 10u
Rref_r vdd_r iref_r 10Meg
Ren_r vdd_r en_r 1k
xbias_r iref_r en_r vg_cg_r ib_cs_r ib_fvf_p_r ib_fvf_n_r ib_tia_r vcm_r settle_r vdd_r 0 wurx_bias

* LOADS
.include benches/fixture.spice
.subckt bias_load vg_cg ib_cs ib_fvf_p ib_fvf_n ib_tia vcm settle vdd en

* The real blocks, wired as in the top, with an ammeter in each bias line and in the LNA's
* supply. The RF source is quiet and the LO pins sit in one phase, so nothing toggles.
Vm_cs ib_cs cs 0
Vm_lna vdd lna_vdd 0
Vm_fp fp ib_fvf_p 0
Vm_fn fn ib_fvf_n 0
Vm_tia tia ib_tia 0

xsource 0 port rf_in 0 wurx_rf_source
xlna rf_in out_cg out_cs vg_cg cs 0 0 0 vdd en settle lna_vdd 0 wurx_lna
xfvf_cg out_cg i_p cg_loop cg_loop fp 0 en settle vdd 0 wurx_fvf
xfvf_cs out_cs i_n cs_loop cs_loop fn 0 en settle vdd 0 wurx_fvf
Rlo_p lo_p 0 50
Rlo_n lo_n vdd 50
xlobuf lo_p lo_n en lo_sw_p lo_sw_n vdd 0 wurx_lobuf
xmixer i_p i_n lo_sw_p lo_sw_n if_p if_n 0 wurx_mixer
xtia if_p if_n bb_p bb_n bb_p bb_n tia vcm en settle vdd 0 wurx_tia
xbb bb_p bb_n wurx_bb_load
.ends bias_load

xload_e vg_cg_e ib_cs_e ib_fvf_p_e ib_fvf_n_e ib_tia_e vcm_e settle_e vdd_e en_e bias_load
xload_r vg_cg_r ib_cs_r ib_fvf_p_r ib_fvf_n_r ib_tia_r vcm_r settle_r vdd_r en_r bias_load

* Trapezoidal integration rings on the ammeter currents of the diode loads, so the run uses gear.
.options method=gear

.control
save v(vdd_e) v(vg_cg_e) v(vg_cg_r) v(vcm_e) v(vcm_r) v(settle_e) v(settle_r)
+ i(v.xload_e.vm_cs) i(v.xload_e.vm_fp) i(v.xload_e.vm_fn) i(v.xload_e.vm_tia) i(v.xload_e.vm_lna)
+ i(v.xload_r.vm_cs) i(v.xload_r.vm_fp) i(v.xload_r.vm_fn) i(v.xload_r.vm_tia)
tran 2n 14u 0 5n

* Final values are the mean of 13.5 to 14 us, 13.9 us after the enable edge and 3.5 us after the ramp.
* LAST ENTRY INTO THE 2 % BAND, ENABLE STEP
* A failed meas keeps its old value, so enter is preset to 1 s and a missing crossing fails the row.
let last_e = 0
foreach out i(v.xload_e.vm_cs) i(v.xload_e.vm_fp) i(v.xload_e.vm_fn) i(v.xload_e.vm_tia) v(vcm_e) v(vg_cg_e)
  let x = $out
  meas tran final avg x from=13.5u to=14u
  let band = abs(x - final) / abs(final) - 0.02
  let enter = 1
  meas tran enter when band=0 cross=last
  if enter > last_e
    let last_e = enter
  end
end

* LAST ENTRY INTO THE 2 % BAND, SUPPLY RAMP
let last_r = 0
foreach out i(v.xload_r.vm_cs) i(v.xload_r.vm_fp) i(v.xload_r.vm_fn) i(v.xload_r.vm_tia) v(vcm_r) v(vg_cg_r)
  let x = $out
  meas tran final avg x from=13.5u to=14u
  let band = abs(x - final) / abs(final) - 0.02
  let enter = 1
  meas tran enter when band=0 cross=last
  if enter > last_r
    let last_r = enter
  end
end

* Settling during the ramp counts as settled at its top, so the ramp figure is never negative.
let t_start_e = (last_e - 0.1u) * 1e6
let t_start_r = (last_r - 10u) * 1e6
if t_start_r < 0
  let t_start_r = 0
end

* PULSE WIDTH AND OUTPUTS
let half = v(vdd_e)[length(v(vdd_e)) - 1] / 2
meas tran settle_on when v(settle_e)=half rise=1
meas tran settle_off when v(settle_e)=half fall=1
let settle_us = (settle_off - settle_on) * 1e6
* pulse during the ramp, taken at 0.45 V
meas tran settle_ramp_on when v(settle_r)=0.45 rise=1
meas tran settle_ramp_off when v(settle_r)=0.45 fall=1
let settle_ramp_us = (settle_ramp_off - settle_ramp_on) * 1e6
meas tran vcm_avg avg v(vcm_e) from=13.5u to=14u
meas tran vg_cg_avg avg v(vg_cg_e) from=13.5u to=14u
meas tran i_cs avg i(v.xload_e.vm_cs) from=13.5u to=14u
meas tran i_fvf_p avg i(v.xload_e.vm_fp) from=13.5u to=14u
meas tran i_fvf_n avg i(v.xload_e.vm_fn) from=13.5u to=14u
meas tran i_tia avg i(v.xload_e.vm_tia) from=13.5u to=14u
meas tran i_lna avg i(v.xload_e.vm_lna) from=13.5u to=14u
let vcm_v = vcm_avg
let vg_cg_v = vg_cg_avg
let ib_cs_ua = i_cs * 1e6
let ib_fvf_p_ua = i_fvf_p * 1e6
let ib_fvf_n_ua = i_fvf_n * 1e6
let ib_tia_ua = i_tia * 1e6
let i_lna_ma = i_lna * 1e3

echo t_start_us = $&t_start_e
echo t_start_us = $&t_start_r
echo settle_us = $&settle_us
echo settle_ramp_us = $&settle_ramp_us
echo vcm_v = $&vcm_v
echo vg_cg_v = $&vg_cg_v
echo ib_cs_ua = $&ib_cs_ua
echo ib_fvf_p_ua = $&ib_fvf_p_ua
echo ib_fvf_n_ua = $&ib_fvf_n_ua
echo ib_tia_ua = $&ib_tia_ua
echo i_lna_ma = $&i_lna_ma
.endc
.end
