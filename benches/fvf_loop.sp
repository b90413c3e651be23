* Flipped voltage follower loop gain, active and muted, in the whole macro

.include benches/surroundings.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0

* MACRO WITH ONE FOLLOWER LOOP OPEN
* Same wiring as the top level. The follower on out_cg has the smaller margin, so its loop
* is broken between the drain of its follower device (loop_x) and its shunt gate (loop_y).
xbias iref en vg_cg ib_cs ib_fvf_p ib_fvf_n ib_tia vcm settle vdd_bb 0 wurx_bias
xlna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd_rf 0 wurx_lna
xfvf_cg out_cg i_p loop_x loop_y ib_fvf_p test_cs en settle vdd_bb 0 wurx_fvf
xfvf_cs out_cs i_n fvf_cs_loop fvf_cs_loop ib_fvf_n test_cg en settle vdd_bb 0 wurx_fvf
xlobuf lo_p lo_n en lo_sw_p lo_sw_n vdd_lo 0 wurx_lobuf
xmixer i_p i_n lo_sw_p lo_sw_n if_p if_n 0 wurx_mixer
xtia if_p if_n bb_p bb_n bb_p bb_n ib_tia vcm en settle vdd_bb 0 wurx_tia

* LOOP BREAK
vbreak loop_y loop_x dc 0 ac 1
iinj 0 loop_x dc 0 ac 0

.control
op
let vdd_level = v(vdd_bb)
set vdd_level = "$&vdd_level"
let v_fo = v(xfvf_cg.fo)
let v_loop = v(loop_x)
echo "v_fo_v = $&v_fo"
echo "v_loop_v = $&v_loop"

* ACTIVE
alter @vbreak[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1meg 100g
let vx = v(loop_x)
alter @vbreak[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1meg 100g
let vx = ac1.vx
let i2 = -i(vbreak)
wrdata loop.dat vx i2

* MUTED
alter vtest_cs dc = $vdd_level
alter @vbreak[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1meg 100g
let vx = v(loop_x)
alter @vbreak[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1meg 100g
let vx = ac3.vx
let i2 = -i(vbreak)
wrdata loop_mute.dat vx i2
.endc
.end
