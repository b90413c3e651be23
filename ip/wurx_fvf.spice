* Flipped voltage follower with series mute, R1 and DC block

.subckt wurx_fvf in out loop_a loop_b ib mute en settle vdd vss

* CONTROL BUFFERS
* XMen_p and XMmu_pa are 0.35 um long because in power-down each alone holds off a path from
* vdd to vss, and at 0.15 um each leaks about 40 nA at ff_hot.
XMen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen_bp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMst_n settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMst_p settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mute gate high only when enabled and not muted
XMmu_pa mu_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmu_pb mute_g mute mu_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmu_na mute_g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmu_nb mute_g mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CURRENT SOURCES
* diode at 25 uA, ratio 40 to the follower
XMpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpd_off ib en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.0 mA into the follower drain
XMps loop_a ibf vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* 25 uA into the replica
XMpr rep ibf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The mirror gates sit behind a 9 kohm, 0.2 pF low-pass (about 20 MHz with the gate load), which keeps
* the noise of the diode and of the bias block's mirrors out of the follower current near fLO.
XRf ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=8
XCf ibf vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FOLLOWER
* 20 fingers of 4 um at 1.0 mA, L = 0.35 um for gm ro near 40, which sets the follower gain.
* The current is set by noise: XM1 and XMps make most of the follower noise at fLO.
* body tied to the source in its own p-well over deep n-well, which removes about 1.2 dB of body-effect loss
XM1 loop_a gate fo fo sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* shunt device, Vgs near 0.8 V leaves the follower out of triode
XM2 fo loop_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMx_off loop_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 fF on the drain node sets the loop crossover near 2.5 GHz, PM above 60 degrees
XCcomp loop_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* GATE BIAS REPLICA
* one 2 um finger at 25 uA, same density and well as the follower
XM1r rep rep rep_s rep_s sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 kohm puts the replica output, and so the follower output, near 0.4 V
XRrep rep_s vss vss sky130_fd_pr__res_high_po w=0.69 l=32.85
XMrep_off rep en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT COUPLING
XRgb rep gate vss sky130_fd_pr__res_high_po w=0.69 l=83.8
XMgb_short rep settle_b gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCinA in gate sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCinB in gate sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* MUTE AND OUTPUT
XMmute fo mute_g r1_a vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.075 pd=31.74 ps=37.03
* R1 near 215 ohm, about 290 ohm with the mute switch and mixer Ron. A low R1 keeps the back end's
* share of the noise figure down at ff_hot_lowv, through its own noise and the OTA's noise gain.
XR1 r1_a r1_b vss sky130_fd_pr__res_high_po w=5.73 l=2.5
XCdcA r1_b out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCdcB r1_b out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCdcC r1_b out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCdcD r1_b out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* DUMMY LOAD
* While muted, a copy of the switch and a resistor into 2 pF to vss hold the follower's load
* near the 275 - j170 ohm of the mixer path, seen from fo at 917 MHz. Without it the drain swing of XM1
* falls, and the Miller and bootstrap currents of its gate move the LNA output by 0.1 dB.
* The inverter also turns it on in power-down, where it carries no DC.
XMdm_n dummy_g mute_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdm_p dummy_g mute_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as XMmute, so either mode leaves one open switch on fo
XMdummy fo dummy_g dm_a vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.075 pd=31.74 ps=37.03
* R1 lengthened by the switch and TIA input resistance of the mixer path
XRdummy dm_a dm_b vss sky130_fd_pr__res_high_po w=5.73 l=3.3
* stands for Cdc in series with the capacitance of the i_p node
XCdummyA dm_b vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCdummyB dm_b vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* WIRE LOAD AND WELL ESTIMATES
* Routing and well estimates, dropped once the block is drawn and extracted
Cwire_fo fo vss 15f  $ follower source to the mute switch
Cwire_out out vss 30f  $ Cdc to the mixer, across the core
* XM1 and XM1r sit in their own p-wells over deep n-well at vdd. Planned wells: 20 fingers at 0.85 um
* pitch with 1.5 um enclosure and tap (19.3 x 10 um, 195 um2 and 59 um of edge), and 6 x 5 um for the replica.
* Each junction is carried as its capacitance at ss_hot, the largest over the corners, from the kit's
* pw2dn junction model at the bias of fo. The kit's junction itself has a series resistance near 1e-12 ohm,
* which made the transient benches about ten times slower and stopped two of them.
Cwell_fo fo vdd 83f  $ 52 fF at ff_hot, 66 fF at tt
Cwell_rep rep_s vdd 17f  $ 11 fF at ff_hot, 14 fF at tt

.ends
