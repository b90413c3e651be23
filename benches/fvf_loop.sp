* Flipped voltage follower loop gain, active and muted

* SUPPLIES AND CONTROLS
vrf vdd_rf 0 {vdd}
vbb vdd_bb 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vst settle 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vtcg test_cg 0 0
vtcs test_cs 0 0

* BIAS LINES
* Bench stand-ins for the bias block: a one-finger CG replica with 15 sink resistors sets vg_cg.
ivg vdd_bb vg_cg 100u
xrep vg_cg vg_cg rep_s 0 sky130_fd_pr__nfet_01v8 w=5.3333 l=0.25 nf=1 ad=1.547 as=1.547 pd=11.25 ps=11.25
xrr1 rep_s rr1 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr2 rr1 rr2 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr3 rr2 rr3 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr4 rr3 rr4 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr5 rr4 rr5 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr6 rr5 rr6 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr7 rr6 rr7 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr8 rr7 rr8 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr9 rr8 rr9 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr10 rr9 rr10 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr11 rr10 rr11 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr12 rr11 rr12 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr13 rr12 rr13 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr14 rr13 rr14 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
xrr15 rr14 0 0 sky130_fd_pr__res_high_po w=5.73 l=4.54
ics vdd_bb ib_cs 50u
ifp ib_fvf_p 0 25u
ifn ib_fvf_n 0 25u

* SOURCE, BOND WIRE AND PAD
vsrc emf 0 dc 0
rsrc emf src 50
csrc src port 100p
lbond port bond 1n
rbond bond rf_in 0.58
cpad rf_in 0 200f

* DEVICE UNDER TEST
* The follower on out_cg sees the higher LNA output impedance, so its loop is the one broken.
xlna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd_rf 0 wurx_lna
xfvf_cg out_cg i_p loop_x loop_y ib_fvf_p test_cs en settle vdd_bb 0 wurx_fvf
xfvf_cs out_cs i_n fvf_cs_loop fvf_cs_loop ib_fvf_n test_cg en settle vdd_bb 0 wurx_fvf

* LOOP BREAK
vbreak loop_y loop_x dc 0 ac 1
iinj 0 loop_x dc 0 ac 0

* MIXER AND TIA STAND-IN
vcm vcm 0 0.5
rmix_p i_p vcm 40
cmix_p i_p 0 2p
rmix_n i_n vcm 40
cmix_n i_n 0 2p

.control
op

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
let tv = -vx/(1+vx)
let ti = (1-i2)/i2
let t = (tv*ti-1)/(tv+ti+2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac fc_deck_hz when t_db=0 fall=1
meas ac ph_fc find t_ph at=fc_deck_hz
meas ac t0_deck_db find t_db at=1meg
let pm = 180 + ph_fc - 360*floor((ph_fc + 180)/360)
let fc_mhz = fc_deck_hz/1e6
echo "pm_deck_deg = $&pm"
echo "fc_deck_mhz = $&fc_mhz"

* MUTED
let vdd_level = v(op1.vdd_bb)
alter vtcs dc = $&vdd_level
op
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
let tv = -vx/(1+vx)
let ti = (1-i2)/i2
let t = (tv*ti-1)/(tv+ti+2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac fc_mute_deck_hz when t_db=0 fall=1
meas ac ph_mute_fc find t_ph at=fc_mute_deck_hz
meas ac t0_mute_deck_db find t_db at=1meg
let pm_mute = 180 + ph_mute_fc - 360*floor((ph_mute_fc + 180)/360)
let fc_mute_mhz = fc_mute_deck_hz/1e6
echo "pm_mute_deck_deg = $&pm_mute"
echo "fc_mute_deck_mhz = $&fc_mute_mhz"
.endc
.end
