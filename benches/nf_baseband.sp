* Baseband noise at the IF and static gain from the R1 inputs
.include %(header)s
.include %(netlist)s
.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0 ac 1

* CDC BYPASS
* Cdc (about 5 pF) is 16 kohm at the IF against R1 + Ron near 450 ohm. In operation it only
* carries the RF current, where it is near 35 ohm, so it is shorted for the static run.
cbypass_cg xfe.xfvf_cg.r1_b xfe.i_p 1u
cbypass_cs xfe.xfvf_cs.r1_b xfe.i_n 1u

.control
set filetype=ascii

noise v(bb_p, bb_n) vrf_emf lin 1 %(if_frequency)s %(if_frequency)s 1
write nf_baseband.raw

noise v(xfe.xfvf_cg.r1_a, xfe.xfvf_cs.r1_a) vrf_emf lin 1 %(if_frequency)s %(if_frequency)s 1
write nf_r1_input.raw
.endc
.end
