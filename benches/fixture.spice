* BENCH FIXTURES
* Parts of the test set-up around the macro; none of them is part of the IP.

* 50 ohm source, AC coupled, bond wire 1 nH with Q 10 at 917 MHz, 200 fF pad.
* port is the reference plane of S11. A noise bench holds the source resistor at 290 K
* through source_dtemp, because ngspice's instance temp and a temper expression both give wrong noise.
.subckt wurx_rf_source emf port pin vss source_dtemp=0
rsource emf port 50 dtemp={source_dtemp}
ccouple port wire 100p
lbond wire bond_r 1n
rbond bond_r pin 0.576
cpad pin vss 200f
.ends wurx_rf_source

* Complementary 0-to-vdd LO square waves, 50 ps edges, behind 50 ohm
.subckt wurx_lo_source lo_p lo_n vss lo_freq=915e6
vlo_p lo_p_emf vss PULSE(0 {vdd} 0 50p 50p {0.5 / lo_freq - 50p} {1 / lo_freq})
vlo_n lo_n_emf vss PULSE({vdd} 0 0 50p 50p {0.5 / lo_freq - 50p} {1 / lo_freq})
rlo_p lo_p_emf lo_p 50
rlo_n lo_n_emf lo_n 50
.ends wurx_lo_source

* Bench reference: 10 uA with 10 Mohm in parallel, from its own supply
.subckt wurx_reference iref vdd_ref
iref vdd_ref iref 10u
rref vdd_ref iref 10Meg
.ends wurx_reference

* Baseband load: 100 kohm and 1 pF between the outputs
.subckt wurx_bb_load bb_p bb_n
rload bb_p bb_n 100k
cload bb_p bb_n 1p
.ends wurx_bb_load
