* Schematic-style cells for the saturation margin tests

.subckt wurx_lna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd vss
XMcg out_cg vg_cg rf_in vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=15 ad=12.37 as=12.37
+ pd=89.97 ps=89.97
XRcg vdd out_cg vss sky130_fd_pr__res_high_po w=5.73 l=5.95
XMcs cs_d g_cs vss vss sky130_fd_pr__nfet_01v8 w=370 l=0.15 nf=74 ad=53.65 as=55.1 pd=391.46 ps=399.92
XMcas out_cs cas_g cs_d vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ cascode
XMsw0 leg0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRleg0 leg0 out_cs vss sky130_fd_pr__res_high_po w=1.41 l=14.16
Cwire_out_cs out_cs vss 25f
.ends

.subckt wurx_tia if_p if_n out_p out_n fb_p fb_n ib vcm en settle vdd vss
XM1 d1n if_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68
XMC1 ncm cms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
.ends wurx_tia
