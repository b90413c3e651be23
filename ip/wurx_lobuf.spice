.subckt wurx_lobuf lo_p lo_n en lo_sw_p lo_sw_n vdd vss

* ENABLE BUFFER
* The PMOS are 0.35 um long, because at L = 0.15 um an off pfet_01v8 leaks about 40 nA per um at ff_hot.
XMEA enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEB enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEC engate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMED engate enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LO_P CHAIN
* Every device that is off in power-down sits under its own gated header or footer. The headers
* are 0.25 um long and wider in proportion, since a 0.15 um header would leak as much as the stage it gates.
* The gate NAND holds the chain, so lo_sw_p stays low while en is low.
XMPA ga_p engate vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB ga_p lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC ga_p engate sa_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD sa_p lo_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPE gb_p ga_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF gb_p ga_p hb_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPG gc_p gb_p fc_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPH gc_p gb_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMPI lo_sw_p gc_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ drives two mixer gates, about 0.1 pF, with a fall time under 50 ps
XMPJ lo_sw_p gc_p hd_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMPK hb_p enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ a little over the drive of the 3 um PMOS it feeds
XMPL fc_p engate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMPM hd_p enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ twice the drive of the inverter it feeds

* LO_N CHAIN
XMNA ga_n engate vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNB ga_n lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC ga_n engate sa_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMND sa_n lo_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNE gb_n ga_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNF gb_n ga_n hb_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNG gc_n gb_n fc_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNH gc_n gb_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNI lo_sw_n gc_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ drives two mixer gates, about 0.1 pF, with a fall time under 50 ps
XMNJ lo_sw_n gc_n hd_n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMNK hb_n enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ a little over the drive of the 3 um PMOS it feeds
XMNL fc_n engate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMNM hd_n enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ twice the drive of the inverter it feeds

* WIRE LOAD ESTIMATES
* Routing estimates, dropped once the block is drawn and extracted
Cwire_lo_sw_p lo_sw_p vss 40f  $ buffer to both switch gates of its phase
Cwire_lo_sw_n lo_sw_n vss 40f  $ buffer to both switch gates of its phase

.ends
