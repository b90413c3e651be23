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
* sink near 330 ohm, 1.5 mA at rf_in near 0.5 V
XRsink rf_in vss vss sky130_fd_pr__res_high_po w=5.73 l=4.54
* Rcg near 410 ohm, out_cg near 1.18 V
* Rcg, the fixed Rcs and the trim legs are units of one array, each 0.69 by 6.72 um and near
* 3.69 kohm, so that the CS/CG load ratio tracks. Narrow units keep the poly area, and so the
* load capacitance, near that of single resistors. At most 170 uA a unit, 250 uA/um.
XRcg0 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg1 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg2 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg3 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg4 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg5 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg6 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg7 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcg8 vdd out_cg vss sky130_fd_pr__res_high_po w=0.69 l=6.72
* CG gate decoupling, about 4 pF
XCcgA vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgB vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgC vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCcgD vg_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* CS GATE BIAS
* ib_cs is multiplied by 8 inside the LNA so that the CS diode can have 8 fingers at the CS
* finger density. A single diode finger moved the CS gain by 0.4 dB rms over mismatch.
* multiplier, long devices, about 1 % of CS current rms
* The mirror carries DC only, so it is drawn in a few tall fingers.
XMmir_a ib_cs ib_cs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmir_b pg_cs ib_cs vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L = 1 um keeps pg_cs above 0.45 V at ss_cold, so XMmir_b stays saturated
* 1:8 in equal fingers of 40 um
XMmir_c pg_cs pg_cs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMmir_d vb_cs pg_cs vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9
XMmir_off pg_cs en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_off ib_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 fingers of 5 um at 400 uA against 74 in the CS device
XMdio vb_cs vb_cs vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMdio_off vb_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 kohm keeps the diode off the RF gate
XRgb vb_cs g_cs vss sky130_fd_pr__res_high_po w=0.69 l=41.35
XMgb_short vb_cs settle_buf g_cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 pF against about 0.4 pF of CS gate
* Bottom plates on g_cs, because on rf_in their 40 fF to substrate would cost S11 margin.
XCcA rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcB rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcC rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcD rf_in g_cs sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* CS STAGE
* 74 fingers of 5 um at 3.8 mA (74:8 to the diode), gm near 54 mS
XMcs cs_d g_cs vss vss sky130_fd_pr__nfet_01v8 w=370 l=0.15 nf=74 ad=53.65 as=55.1 pd=391.46 ps=399.92
* cascode on en_buf cuts the Miller capacitance and stacks the CS off in power-down
* 120 um keeps the cascode node pole high. With the gate at vdd the CS drain follows the supply,
* so the CS current and gain fall about 0.9 dB from 1.89 to 1.71 V at ff and 85 C; the trim covers it.
* Fingers of 10 um: the gate sits on a decoupled DC node, so its poly resistance costs nothing.
XMcas out_cs cas_g cs_d vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMcas_n cas_g en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas_p cas_g en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcasA cas_g vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCcasB cas_g vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* CS LOAD AND TRIM
* fixed part 194 ohm from 19 units, code 8 near 142 ohm. With 20 units the best code reached the
* top of the range at ff_hot_lowv over mismatch, and 19 move every code down by one leg unit.
XRcs0 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs1 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs2 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs3 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs4 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs5 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs6 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs7 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs8 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs9 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs10 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs11 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs12 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs13 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs14 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs15 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs16 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs17 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRcs18 vdd out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72

XMt0_i trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt0_ip trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0_na sw0 en_buf t0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt0_nb t0_mid trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt0_pa sw0 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0_pb sw0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LSB leg 3.69 kohm, one unit, switch near 5 %
* Switches are static, so fingers of 20 um keep the width and the on-resistance in fewer devices.
XMsw0 leg0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRleg0_0 leg0 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72

XMt1_i trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1_ip trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_na sw1 en_buf t1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1_nb t1_mid trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1_pa sw1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_pb sw1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 1.84 kohm, two units
XMsw1 leg1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XRleg1_0 leg1 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg1_1 leg1 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72

XMt2_i trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2_ip trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_na sw2 en_buf t2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2_nb t2_mid trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2_pa sw2 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_pb sw2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg 922 ohm, four units
XMsw2 leg2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XRleg2_0 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg2_1 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg2_2 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg2_3 leg2 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72

XMt3_i trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3_ip trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3_na sw3 en_buf t3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt3_nb t3_mid trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt3_pa sw3 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3_pb sw3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSB leg 461 ohm, eight units
XMsw3 leg3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XRleg3_0 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_1 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_2 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_3 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_4 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_5 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_6 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72
XRleg3_7 leg3 out_cs vss sky130_fd_pr__res_high_po w=0.69 l=6.72

.ends
