* Flipped voltage follower loop gains, each follower active and muted, in the whole macro

.include benches/surroundings.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0

* MACRO WITH BOTH FOLLOWER LOOPS BROKEN
* Same wiring as the top level. Each follower's loop is broken between the drain of its follower
* device (cg_x, cs_x) and its shunt gate (cg_y, cs_y). A break without AC drive is a closed loop.
xbias iref en vg_cg ib_cs ib_fvf_p ib_fvf_n ib_tia vcm settle vdd_bb 0 wurx_bias
xlna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd_rf 0 wurx_lna
xfvf_cg out_cg i_p cg_x cg_y ib_fvf_p test_cs en settle vdd_bb 0 wurx_fvf
xfvf_cs out_cs i_n cs_x cs_y ib_fvf_n test_cg en settle vdd_bb 0 wurx_fvf
xlobuf lo_p lo_n en lo_sw_p lo_sw_n vdd_lo 0 wurx_lobuf
xmixer i_p i_n lo_sw_p lo_sw_n if_p if_n 0 wurx_mixer
xtia if_p if_n bb_p bb_n bb_p bb_n ib_tia vcm en settle vdd_bb 0 wurx_tia

* LOOP BREAKS
vbreak_cg cg_y cg_x dc 0 ac 0
iinj_cg 0 cg_x dc 0 ac 0
vbreak_cs cs_y cs_x dc 0 ac 0
iinj_cs 0 cs_x dc 0 ac 0

.control
op
let vdd_level = v(vdd_bb)
set vdd_level = "$&vdd_level"
let v_fo_cg = v(xfvf_cg.fo)
let v_fo_cs = v(xfvf_cs.fo)
let v_loop_cg = v(cg_x)
let v_loop_cs = v(cs_x)
echo "v_fo_cg_v = $&v_fo_cg"
echo "v_fo_cs_v = $&v_fo_cs"
echo "v_loop_cg_v = $&v_loop_cg"
echo "v_loop_cs_v = $&v_loop_cs"

* Each loop is measured active and with its own follower muted. test_cs mutes the
* follower on out_cg and test_cg the one on out_cs.
foreach loop cg cs
  strcmp differs $loop cg
  if $differs = 0
    set mute = vtest_cs
  else
    set mute = vtest_cg
  end
  foreach state active muted
    strcmp differs $state active
    if $differs = 0
      alter $mute dc = 0
    else
      alter $mute dc = $vdd_level
    end
    alter @vbreak_{$loop}[acmag] = 1
    ac dec 40 1meg 100g
    set voltage_run = $curplot
    alter @vbreak_{$loop}[acmag] = 0
    alter @iinj_{$loop}[acmag] = 1
    ac dec 40 1meg 100g
    let vx = {$voltage_run}.v({$loop}_x)
    let i2 = -i(vbreak_{$loop})
    wrdata loop_{$loop}_{$state}.dat vx i2
    alter @iinj_{$loop}[acmag] = 0
  end
  alter $mute dc = 0
end
.endc
.end
