* Extracted-style LNA: devices renamed, split into fingers, some with drain and source swapped,
* dummies with the gate on vss, a device cell as its own subcircuit, parasitic capacitors

.subckt sky130_fd_pr__nfet_01v8_A7XK2M a_n33_n100# a_15_n100# a_n15_n126# VSUBS
X0 a_15_n100# a_n15_n126# a_n33_n100# VSUBS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=5 l=0.15
X1 a_n33_n100# a_n15_n126# a_15_n100# VSUBS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=5 l=0.15
.ends

.subckt wurx_lna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd vss
X0 out_cg vg_cg rf_in vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=11.25 as=1.55 ps=11.25 w=5.33 l=0.25
X1 rf_in vg_cg out_cg vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=11.25 as=1.55 ps=11.25 w=5.33 l=0.25
X2 out_cg vss rf_in vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=11.25 as=1.55 ps=11.25 w=5.33 l=0.25
X3 out_cs a_512_300# a_488_120# vss sky130_fd_pr__nfet_01v8
+ ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X4 a_488_120# a_512_300# out_cs vss sky130_fd_pr__nfet_01v8 ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X5 vss a_488_120# a_301_77# vss sky130_fd_pr__nfet_01v8_A7XK2M
X6 out_cs vss vss vss sky130_fd_pr__nfet_01v8 ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X7 vdd a_77_19# a_63_900# vdd sky130_fd_pr__pfet_01v8 ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
C0 out_cs vss 31.2f
C1 a_488_120# vss 12.5f
.ends
