.subckt wurx_mixer i_p i_n lo_p lo_n if_p if_n vss
XM1 i_p lo_p if_p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32  $ Ron near 40 ohm at vcm 0.5 V
XM2 i_n lo_p if_n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32  $ Ron near 40 ohm at vcm 0.5 V
XM3 i_p lo_n if_n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32  $ Ron near 40 ohm at vcm 0.5 V
XM4 i_n lo_n if_p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32  $ Ron near 40 ohm at vcm 0.5 V

* WIRE LOAD ESTIMATES
* Routing estimates, dropped once the block is drawn and extracted
Cwire_if_p if_p vss 15f  $ switches to the TIA input
Cwire_if_n if_n vss 15f  $ switches to the TIA input

.ends
