.subckt wurx_tia if_p if_n out_p out_n fb_p fb_n ib vcm en settle vdd vss

* ENABLE BUFFER
* The PMOS are 0.35 um long, because at L = 0.15 um an off pfet_01v8 leaks about 40 nA per um at ff_hot.
XMEA enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEC enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMED enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS
XMBD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ diode for the 50 uA sunk by the bias block
XMBS ib enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, so it steals no bias current while off
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=192 ad=278.4 as=278.4 pd=2031.36 ps=2031.36  $ 1.2 mA, 0.6 mA a side

* INPUT PAIR
* The pair crosses over (if_p drives the out_n side), so the OTA inverts from if_p to out_p.
* Bodies at vdd: the body effect lifts the tail by about 0.14 V, which the pair needs above d1p and
* d1n at ff_hot_lowv, where vcm is lowest and its threshold least.
XM1 d1n if_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68  $ gm near 6.8 mS at ff_hot for the noise budget
XM2 d1p if_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68  $ gm near 6.8 mS at ff_hot for the noise budget

* FIRST-STAGE LOADS AND PULL-UPS
* The loads follow the common-mode amplifier and shut off when the outputs sit high, so the
* fixed pull-ups lift d1p and d1n even with the input pair cut off.
XML1 d1p ncm sl1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56  $ 16 x the diode, 0.6 mA for pair and pull-up
XML2 d1n ncm sl2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56  $ 16 x the diode, 0.6 mA for pair and pull-up
XMU1 d1p ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ 25 uA, frees a latched output
XMU2 d1n ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ 25 uA, frees a latched output
XMZ1 d1p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ2 d1n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD DEGENERATION
* Eight 800 ohm units in parallel under each load and two in series under each diode keep the
* mirror ratio at 16. The drop of about 60 mV lowers the noise current of the loads, and leaves
* XMC1 and XMC2 above 0.1 V of saturation margin at ff_hot_lowv.
XRL1A sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1B sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1C sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1D sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1E sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1F sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1G sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL1H sl1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2A sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2B sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2C sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2D sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2E sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2F sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2G sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRL2H sl2 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3

* OUTPUT STAGE
XM3 out_p d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96  $ gm near 5 mS, output pole
XM4 out_n d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96  $ gm near 5 mS, output pole
XM5 out_p ib vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84  $ 0.3 mA
XM6 out_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84  $ 0.3 mA

* MILLER COMPENSATION
* bottom plates on the outputs, away from the high-impedance first stage
* Rz near 400 ohm, about twice 1/gm of XM3, puts the zero in the left half-plane near the
* differential crossover, which the followers' Cdc pushes up to 60 to 90 MHz.
XCC1A cz_p out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC1B cz_p out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC1C cz_p out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC1D cz_p out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ1 cz_p d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XCC2A cz_n out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2B cz_n out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2C cz_n out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2D cz_n out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ2 cz_n d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* COMMON-MODE FEEDBACK
XRS1 fb_p cms vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm sense
XRS2 fb_n cms vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm sense
XCS1 fb_p cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ cancels the pole of the sense node
XCS2 fb_n cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMCT ctail ib vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=10 ad=20.3 as=20.3 pd=145.8 ps=145.8  $ 84 uA, so 16 x half of it matches the load current, which XMT's higher drain voltage raises
* The pair bodies sit at vdd, because the body effect lifts ctail and keeps XMC1 out of triode at ff_hot.
XMC1 ncm cms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ low gm/Id keeps the loop slow
XMC2 ndm vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ low gm/Id keeps the loop slow
XMD1 ncm ncm sd1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ two fingers of a load
XMD2 ndm ndm sd2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XRD1A sd1 rd1a vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRD1B rd1a vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRD2A sd2 rd2a vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XRD2B rd2a vss vss sky130_fd_pr__res_high_po w=1.41 l=2.3
XMZ3 ncm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ4 ndm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK AND INPUT FILTER
XR2A fb_p if_p vss sky130_fd_pr__res_high_po w=1.41 l=3.6  $ R2 near 1.1 kohm, makes up the loss at the LO edges
XR2B fb_n if_n vss sky130_fd_pr__res_high_po w=1.41 l=3.6  $ R2 near 1.1 kohm, makes up the loss at the LO edges
* C2 14.5 pF in eight 30 um units a side, pole near 10 MHz
XC2P1 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P2 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P3 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P4 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P5 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P6 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P7 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P8 fb_p if_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N1 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N2 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N3 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N4 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N5 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N6 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N7 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N8 fb_n if_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1A if_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ C1 1.8 pF, low input impedance at the LO harmonics
XC1B if_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOAD ESTIMATES
* Routing estimates, dropped once the block is drawn and extracted
Cwire_out_p out_p vss 20f  $ to the output pin
Cwire_out_n out_n vss 20f  $ to the output pin

.ends
