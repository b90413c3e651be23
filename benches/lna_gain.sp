* LNA gain per path at 917 MHz, mute shift and CS gain per trim code

.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0 ac 2

.control
* OPERATING POINT
* The LNA is read at its nets and from its own supply, because an extracted LNA has renumbered devices.
op
let vdd_level = v(vdd_rf)
set vdd_level = "$&vdd_level"
let i_lna_ma = -1000*@vrf[i]
let i_fvf_ma = 1000*(@m.xfe.xfvf_cg.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xfe.xfvf_cs.xm1.msky130_fd_pr__nfet_01v8[id])
let v_rf_in = v(rf_in)
let v_out_cg = v(xfe.out_cg)
let v_out_cs = v(xfe.out_cs)
echo "i_lna_ma = $&i_lna_ma"
echo "i_fvf_ma = $&i_fvf_ma"
echo "v_rf_in_v = $&v_rf_in"
echo "v_out_cg_v = $&v_out_cg"
echo "v_out_cs_v = $&v_out_cs"

* BOTH FOLLOWERS ACTIVE
* Gains are from the available source voltage, half the 2 V EMF.
ac lin 1 917meg 917meg
let g_cg_db = db(v(xfe.out_cg))
let g_cs_db = db(v(xfe.out_cs))
let g_lna_db = db(v(xfe.out_cg) - v(xfe.out_cs))
let g_fvf_db = db(v(xfe.xfvf_cg.fo)/v(xfe.out_cg))
let imbalance_db = abs(g_cs_db - g_cg_db)
let phase_error_deg = 180 - abs(180/pi*ph(v(xfe.out_cs)/v(xfe.out_cg)))
echo "g_cg_db = $&g_cg_db"
echo "g_cs_db = $&g_cs_db"
echo "g_lna_db = $&g_lna_db"
echo "g_fvf_db = $&g_fvf_db"
echo "imbalance_db = $&imbalance_db"
let ratio_db = g_cs_db - g_cg_db
echo "cs_cg_ratio_db = $&ratio_db"
echo "phase_error_deg = $&phase_error_deg"

* CG PATH ONLY
alter vtest_cg dc = $vdd_level
ac lin 1 917meg 917meg
let shift_cg = abs(db(v(xfe.out_cg)) - ac1.g_cg_db)
let shift_cs = abs(db(v(xfe.out_cs)) - ac1.g_cs_db)
let shift_a = (shift_cg + shift_cs + abs(shift_cg - shift_cs))/2
alter vtest_cg dc = 0

* CS PATH ONLY
alter vtest_cs dc = $vdd_level
ac lin 1 917meg 917meg
let shift_cg = abs(db(v(xfe.out_cg)) - ac1.g_cg_db)
let shift_cs = abs(db(v(xfe.out_cs)) - ac1.g_cs_db)
let shift_b = (shift_cg + shift_cs + abs(shift_cg - shift_cs))/2
alter vtest_cs dc = 0
let mute_shift_db = (ac2.shift_a + shift_b + abs(ac2.shift_a - shift_b))/2
let mute_shift_test_cg_db = ac2.shift_a
let mute_shift_test_cs_db = shift_b
echo "mute_shift_db = $&mute_shift_db"
echo "mute_shift_test_cg_db = $&mute_shift_test_cg_db"
echo "mute_shift_test_cs_db = $&mute_shift_test_cs_db"

* CS GAIN PER CODE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = $vdd_level*(c - 2*floor(c/2))
  let b1 = $vdd_level*(floor(c/2) - 2*floor(c/4))
  let b2 = $vdd_level*(floor(c/4) - 2*floor(c/8))
  let b3 = $vdd_level*floor(c/8)
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2
  alter vtrim3 dc = $&b3
  ac lin 1 917meg 917meg
  let g = db(v(xfe.out_cs))
  let p = 180 - abs(180/pi*ph(v(xfe.out_cs)/v(xfe.out_cg)))
  echo "g_cs_code$code = $&g"
  echo "phase_error_code$code = $&p"
end
.endc
.end
