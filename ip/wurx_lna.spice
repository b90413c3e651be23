* CG/CS noise-cancelling balun LNA with trimmed CS load

.subckt wurx_lna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd vss

* CONTROL BUFFERS
XMen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen_bp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMst_bn settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMst_bp settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst_n settle_buf settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMst_p settle_buf settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CG STAGE
* 15 fingers of 5.33 um, matched by the one-finger replica in the bias block
* L = 0.25 um keeps ro near 3 kohm against Rcg, gm + gmb near 17 mS at 1.5 mA
XMcg out_cg vg_cg rf_in vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=15 ad=12.37 as=12.37 pd=89.97 ps=89.97
* sink near 290 ohm, 1.5 mA at rf_in near 0.44 V, which leaves the CG device and XMPCG their headroom
XRsink rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=3.85
* Rcg near 410 ohm, out_cg near 1.2 V
* Rcg, the fixed Rcs and the trim legs are units of one array, 0.69 by 10.45 um and near
* 5.7 kohm (the legs 0.69 by 8.04 um), so that the CS/CG load ratio tracks. At most 180 uA a
* unit, 260 uA/um.
XRcg0 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg1 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg2 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg3 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg4 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg5 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg6 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg7 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg8 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg9 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg10 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg11 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg12 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcg13 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=10.45
* out_cg carries the CS path's own delay, so the two outputs stay 180 degrees apart.
* 7.6 um (about 120 fF) was sized on the extracted LNA.
XCpg out_cg vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* CG gate decoupling, about 4 pF
XCcgA vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgB vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgC vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgD vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* CS GATE BIAS
* ib_cs is multiplied by 8 inside the LNA into a diode of four CG fingers, so the CS device
* runs at the CG device's length and current density and the gm ratio follows process.
* The mirror carries DC only, so it is drawn in a few tall fingers.
XMmir_a ib_cs ib_cs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmir_b pg_cs ib_cs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L = 1 um keeps pg_cs above 0.45 V at ss_cold, so XMmir_b stays saturated
* 1:8 in equal fingers of 40 um, and one more finger for the cascode bias
XMmir_c pg_cs pg_cs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMmir_d vb_cs pg_cs vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9
XMmir_e cas_g pg_cs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMmir_off pg_cs en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_off ib_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four fingers of 5.33/0.25 um at 100 uA, as in the CG device and the CS device
* Its own cascode on cas_g gives it the CS device's drain voltage at every supply.
XMdc vb_cs cas_g dio_d vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMdio dio_d vb_cs vss vss sky130_fd_pr__nfet_01v8 w=21.32 l=0.25 nf=4 ad=3.09 as=4.64 pd=22.48 ps=33.72
XMdio_off vb_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 kohm keeps the diode off the RF gate
XRgb vb_cs g_cs vss sky130_fd_pr__res_high_po w=0.69 l=41.35
XMgb_short vb_cs settle_buf g_cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 pF against about 0.5 pF of CS gate
* Bottom plates on g_cs, because on rf_in their 40 fF to substrate would cost S11 margin.
XCcA rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcB rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcC rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcD rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* CASCODE BIAS
* cas_g is referred to vss, so the CS drain holds its voltage at every supply.
* 2/2 um at 50 uA puts cas_g near 1.24 V and the CS drain near 0.33 V.
XMcb cas_g cas_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcas_n cas_g en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcasA cas_g vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCcasB cas_g vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* CS STAGE
* 45 fingers of 5.33/0.25 um at 100 uA, 4.5 mA (45:4 to the diode), gm near 39 mS for the noise figure
XMcs cs_d g_cs vss vss sky130_fd_pr__nfet_01v8 w=239.85 l=0.25 nf=45 ad=35.55 as=35.55 pd=258.5 ps=258.5
* cascode cuts the Miller capacitance and stacks the CS off in power-down
* 22 fingers of 6 um, within 3 % of the density of the diode's cascode
XMcas out_cs cas_g cs_d vss sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=22 ad=19.14 as=20.88 pd=138.4 ps=150.96

* CS LOAD AND TRIM
* fixed part from 26 units; the legs' shorter units keep the low-code steps near 0.25 dB. Code 8 near 165 ohm.

XRcs0 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs1 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs2 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs3 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs4 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs5 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs6 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs7 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs8 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs9 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs10 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs11 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs12 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs13 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs14 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs15 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs16 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs17 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs18 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs19 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs20 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs21 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs22 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs23 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs24 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRcs25 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XMt0_i trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt0_ip trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0_na sw0 en_buf t0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt0_nb t0_mid trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt0_pa sw0 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0_pb sw0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Static switches: fingers of 10 um keep the width in few devices.
* LSB leg, one unit, switch near 5 % of it
XMsw0 leg0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRleg0_0 leg0 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
* Each leg unit brings one MIM unit, switched to vss while its leg conducts, so the load's
* conductance and capacitance change together and the pole at out_cs holds at every code.
* 3.2 um units were sized on the extracted LNA; larger ones do not fit the drawn switch columns.
* 1 um of switch a unit keeps its on-resistance under a tenth of the unit's reactance.
XMct0 ct0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCt0_0 out_cs ct0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

XMt1_i trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1_ip trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_na sw1 en_buf t1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1_nb t1_mid trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1_pa sw1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_pb sw1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg of two units, switch near 5 % of it
XMsw1 leg1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRleg1_0 leg1 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg1_1 leg1 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XMct1 ct1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCt1_0 out_cs ct1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt1_1 out_cs ct1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

XMt2_i trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2_ip trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_na sw2 en_buf t2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2_nb t2_mid trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2_pa sw2 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_pb sw2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg of four units, switch near 5 % of it
XMsw2 leg2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XRleg2_0 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg2_1 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg2_2 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg2_3 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XMct2 ct2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XCt2_0 out_cs ct2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt2_1 out_cs ct2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt2_2 out_cs ct2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt2_3 out_cs ct2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

XMt3_i trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3_ip trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3_na sw3 en_buf t3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt3_nb t3_mid trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt3_pa sw3 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3_pb sw3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSB leg, eight units, switch near 5 % of it
XMsw3 leg3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XRleg3_0 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_1 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_2 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_3 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_4 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_5 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_6 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XRleg3_7 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=8.04
XMct3 ct3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XCt3_0 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_1 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_2 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_3 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_4 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_5 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_6 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCt3_7 out_cs ct3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.ends
