.subckt wurx_bias iref en vg_cg ib_cs ib_fvf_p ib_fvf_n ib_tia vcm settle vdd vss

* ENABLE BUFFER
* Every PMOS is at least 0.35 um long, because at L = 0.15 um the ff_hot model leaks about 40 nA per um.
XMENBN enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENBP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENN enp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
* 2 unit fingers (2/1 um) at 5 uA each, gate on the pin
XMNREF nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* one finger of XMN100C, so nref sits at ncas and XMNREF at the drain voltage of XMN100
XMNREFC iref vcasn nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Sinks the bench reference in power-down so the pin and every NMOS mirror gate sit at vss.
XMNOFF iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST MIRROR AND PMOS MASTER
* 20 unit fingers, 100 uA
XMN100 ncas iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* 10 fingers of 4 um. pgate falls to 0.5 V at ss_cold, so the tap at 11/18 of vdd holds ncas
* between 0.24 and 0.41 V, which leaves both XMN100 and its cascode saturated at every corner.
XMN100C pgate vcasn ncas vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* 20 fingers of 8/1 um at 5 uA each; standard Vt keeps pgate low enough for the cascode
XMPREF pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
* The cascode on vcm holds pmid near vg_cg, so the master sees about the Vsd of XMPCG.
* vg_cg leaves XMPCG only about 0.2 V at ss, which costs several percent without it.
XMPREFC pgate vcm pmid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* power-down pull-up, minimum size
XMPOFF pgate enp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCED OUTPUTS
* 100 uA into the CG replica, 20 fingers
XMPCG vg_cg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
* 50 uA to the CS bias multiplier of the LNA, 10 fingers, cascoded like the master
XMPCS pcs pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XMPCSC ib_cs vcm pcs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* SUNK OUTPUTS
* 25 uA each, 5 unit fingers
XMNFP ib_fvf_p iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMNFN ib_fvf_n iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* 50 uA, 10 unit fingers
XMNTIA ib_tia iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* CG REPLICA
* one finger of the LNA's CG device (5.33/0.25 um) at 1/15 of its current
XMREP vg_cg vg_cg rsrc vss sky130_fd_pr__nfet_01v8 w=5.3333 l=0.25 nf=1 ad=1.547 as=1.547 pd=11.25 ps=11.25
* 15 units of the LNA input sink geometry in series, 15 x 290 ohm
XRREP1 rsrc r1 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP4 r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP5 r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP6 r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP7 r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP8 r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP9 r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP10 r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP11 r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP12 r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP13 r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP14 r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=3.85
XRREP15 r14 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.85
* power-down pull-down, minimum size
XMCGOFF vg_cg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM DIVIDER
* 18 equal units at 10 uA: vcm at 5/18 of vdd (0.5 V at 1.8 V), vcasn at 11/18
XMPVCM vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRTOP1 vtop t1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP3 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP4 t3 t4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP5 t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP6 t5 t6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP7 t6 vcasn vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP8 vcasn t8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP9 t8 t9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP10 t9 t10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP11 t10 t11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP12 t11 t12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRTOP13 t12 vcm vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBOT1 vcm b1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBOT2 b1 b2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBOT3 b2 b3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBOT4 b3 b4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBOT5 b4 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* SETTLE DELAY
* Ramp of about 0.8 uA on 0.3 pF, reset while en is low
XMPDLY dcap pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset, minimum size
XMNRST dcap enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDLY dcap vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Long channel limits the crowbar current on the slow ramp
XMD1N d1 dcap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1P d1 dcap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N dly d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2P dly d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SETTLE GATE
* settle = en and not dly, as a NOR of enb and dly
XMNO1N sraw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO2N sraw dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO1P nor1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO2P sraw dly nor1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB1N settle_b sraw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1P settle_b sraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage drives the switch gates of every block
XMSB2N settle settle_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB2P settle settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD ESTIMATES
* Routing estimates, dropped once the block is drawn and extracted
Cwire_vg_cg vg_cg vss 50f  $ to the LNA
Cwire_vcm vcm vss 80f  $ to the TIA and the mixer side
Cwire_settle settle vss 100f  $ to the switches of every block
Cwire_ib_cs ib_cs vss 40f  $ to the LNA
Cwire_ib_fvf_p ib_fvf_p vss 40f  $ to the follower
Cwire_ib_fvf_n ib_fvf_n vss 40f  $ to the follower
Cwire_ib_tia ib_tia vss 40f  $ to the TIA

.ends wurx_bias
