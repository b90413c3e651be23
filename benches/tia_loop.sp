TIA loop gain, differential and common mode, broken at fb

* BIAS AND SUPPLY
vdd vdd 0 {vdd}
vcm vcm 0 0.5
ven en 0 {vdd}
vsettle settle 0 0
vlop lo_p 0 {vdd}
vlon lo_n 0 0
iib_a ib_a 0 50u
iib_c ib_c 0 50u

* SPECIFIED LOAD
* Follower side of R1 and Cdc at AC ground, LO held in one phase
r1p_a fp_a 0 420
r1n_a fn_a 0 420
cdcp_a fp_a i_p_a 10p
cdcn_a fn_a i_n_a 10p
xmixer_a i_p_a i_n_a lo_p lo_n if_p_a if_n_a 0 wurx_mixer
xtia_a if_p_a if_n_a outp_a outn_a fbp_a fbn_a ib_a vcm en settle vdd 0 wurx_tia
vbp_a fbp_a outp_a dc 0 ac 1
vbn_a fbn_a outn_a dc 0 ac 1 180
ibp_a 0 outp_a dc 0 ac 0
ibn_a 0 outn_a dc 0 ac 0
rl_a outp_a outn_a 100k
cl_a outp_a outn_a 1p

* SPECIFIED LOAD WITH 1 PF TO GROUND
r1p_c fp_c 0 420
r1n_c fn_c 0 420
cdcp_c fp_c i_p_c 10p
cdcn_c fn_c i_n_c 10p
xmixer_c i_p_c i_n_c lo_p lo_n if_p_c if_n_c 0 wurx_mixer
xtia_c if_p_c if_n_c outp_c outn_c fbp_c fbn_c ib_c vcm en settle vdd 0 wurx_tia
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
echo "vout_cm_v = $&vocm"
echo "vin_cm_v = $&vicm"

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
