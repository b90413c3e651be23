* LNA input match with bond wire, pad and both follower loads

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
vsrc emf 0 dc 0 ac 2
rsrc emf src 50
csrc src port 100p
lbond port bond 1n
rbond bond rf_in 0.58
cpad rf_in 0 200f

* DEVICE UNDER TEST
xlna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd_rf 0 wurx_lna
xfvf_cg out_cg i_p fvf_cg_loop fvf_cg_loop ib_fvf_p test_cs en settle vdd_bb 0 wurx_fvf
xfvf_cs out_cs i_n fvf_cs_loop fvf_cs_loop ib_fvf_n test_cg en settle vdd_bb 0 wurx_fvf

* MIXER AND TIA STAND-IN
vcm vcm 0 0.5
rmix_p i_p vcm 40
cmix_p i_p 0 2p
rmix_n i_n vcm 40
cmix_n i_n 0 2p

.control
op
ac lin 41 800meg 1000meg
let s11_db = db(2*v(port)/v(emf) - 1)
meas ac s11_max_db max s11_db
meas ac s11_917_db find s11_db at=917meg
.endc
.end
