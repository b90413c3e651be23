TIA loop gain, differential and common mode, broken at fb

.include benches/fixture.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* LO HELD IN ONE PHASE
* The buffers drive the switch gates, so lo_sw_p sits at their real high level.
vlop lo_p_emf 0 {vdd}
vlon lo_n_emf 0 0
rlop lo_p_emf lo_p 50
rlon lo_n_emf lo_n 50
xlobuf lo_p lo_n en lo_sw_p lo_sw_n vdd 0 wurx_lobuf

* SPECIFIED LOAD
* Each TIA has its own bias block, bench reference and pair of followers, which drive it through
* R1, Cdc and the switches that the LO holds on. The follower inputs see about the LNA's output resistance.
xref_a iref_a vdd wurx_reference
xbias_a iref_a en vg_cg_a ib_cs_a ib_fvf_p_a ib_fvf_n_a ib_a vcm_a settle_a vdd 0 wurx_bias
rlna_p_a lna_p_a 0 400
rlna_n_a lna_n_a 0 400
xfvf_p_a lna_p_a i_p_a loop_p_a loop_p_a ib_fvf_p_a 0 en settle_a vdd 0 wurx_fvf
xfvf_n_a lna_n_a i_n_a loop_n_a loop_n_a ib_fvf_n_a 0 en settle_a vdd 0 wurx_fvf
xmixer_a i_p_a i_n_a lo_sw_p lo_sw_n if_p_a if_n_a 0 wurx_mixer
xtia_a if_p_a if_n_a outp_a outn_a fbp_a fbn_a ib_a vcm_a en settle_a vdd 0 wurx_tia
vbp_a fbp_a outp_a dc 0 ac 1
vbn_a fbn_a outn_a dc 0 ac 1 180
ibp_a 0 outp_a dc 0 ac 0
ibn_a 0 outn_a dc 0 ac 0
rl_a outp_a outn_a 100k
cl_a outp_a outn_a 1p

* SPECIFIED LOAD WITH 1 PF TO GROUND
xref_c iref_c vdd wurx_reference
xbias_c iref_c en vg_cg_c ib_cs_c ib_fvf_p_c ib_fvf_n_c ib_c vcm_c settle_c vdd 0 wurx_bias
rlna_p_c lna_p_c 0 400
rlna_n_c lna_n_c 0 400
xfvf_p_c lna_p_c i_p_c loop_p_c loop_p_c ib_fvf_p_c 0 en settle_c vdd 0 wurx_fvf
xfvf_n_c lna_n_c i_n_c loop_n_c loop_n_c ib_fvf_n_c 0 en settle_c vdd 0 wurx_fvf
xmixer_c i_p_c i_n_c lo_sw_p lo_sw_n if_p_c if_n_c 0 wurx_mixer
xtia_c if_p_c if_n_c outp_c outn_c fbp_c fbn_c ib_c vcm_c en settle_c vdd 0 wurx_tia
vbp_c fbp_c outp_c dc 0 ac 1
vbn_c fbn_c outn_c dc 0 ac 1 180
ibp_c 0 outp_c dc 0 ac 0
ibn_c 0 outn_c dc 0 ac 0
rl_c outp_c outn_c 100k
cl_c outp_c outn_c 1p
cgp_c outp_c 0 1p
cgn_c outn_c 0 1p

.control
op
let vocm = (v(outp_a)+v(outn_a))/2
let vicm = (v(if_p_a)+v(if_n_a))/2
let vcm_bias = v(vcm_a)
echo "vout_cm_v = $&vocm"
echo "vin_cm_v = $&vicm"
let tail_ua = 1e6 * @m.xtia_a.xmt.msky130_fd_pr__pfet_01v8[id]
echo "vcm_v = $&vcm_bias"
echo "i_tail_ua = $&tail_ua"

* differential, voltage then current injection
ac dec 40 1k 3g
alter @vbp_a[acmag] = 0
alter @vbn_a[acmag] = 0
alter @vbp_c[acmag] = 0
alter @vbn_c[acmag] = 0
alter @ibp_a[acmag] = 1
alter @ibn_a[acmag] = 1
alter @ibp_c[acmag] = 1
alter @ibn_c[acmag] = 1
alter @ibn_a[acphase] = 180
alter @ibn_c[acphase] = 180
ac dec 40 1k 3g

* common mode, voltage then current injection
alter @ibp_a[acmag] = 0
alter @ibn_a[acmag] = 0
alter @ibp_c[acmag] = 0
alter @ibn_c[acmag] = 0
alter @vbp_a[acmag] = 1
alter @vbn_a[acmag] = 1
alter @vbp_c[acmag] = 1
alter @vbn_c[acmag] = 1
alter @vbn_a[acphase] = 0
alter @vbn_c[acphase] = 0
ac dec 40 1k 3g
alter @vbp_a[acmag] = 0
alter @vbn_a[acmag] = 0
alter @vbp_c[acmag] = 0
alter @vbn_c[acmag] = 0
alter @ibp_a[acmag] = 1
alter @ibn_a[acmag] = 1
alter @ibp_c[acmag] = 1
alter @ibn_c[acmag] = 1
alter @ibn_a[acphase] = 0
alter @ibn_c[acphase] = 0
ac dec 40 1k 3g

* LOOP DATA
let vx = (ac1.v(outp_a) - ac1.v(outn_a))/2
let i2 = -(ac2.i(vbp_a) - ac2.i(vbn_a))/2
wrdata loop_dm.dat vx i2
let vx = (ac1.v(outp_c) - ac1.v(outn_c))/2
let i2 = -(ac2.i(vbp_c) - ac2.i(vbn_c))/2
wrdata loop_dm_c.dat vx i2
let vx = (ac3.v(outp_a) + ac3.v(outn_a))/2
let i2 = -(ac4.i(vbp_a) + ac4.i(vbn_a))/2
wrdata loop_cm.dat vx i2
let vx = (ac3.v(outp_c) + ac3.v(outn_c))/2
let i2 = -(ac4.i(vbp_c) + ac4.i(vbn_c))/2
wrdata loop_cm_c.dat vx i2
.endc

.end
