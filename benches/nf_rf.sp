* Noise at the R1 inputs and at the LNA output, at the LO frequency and its odd harmonics
.include %(header)s
.include %(netlist)s
.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0 ac 1

.control
* the source resistor must sit at 290 K at every corner, and only dtemp gives it the right noise
alter @r.xsource.rsource[dtemp] = %(source_dtemp)s
set filetype=ascii
* a noise run leaves its integrated plot current, and the curves are the one before

noise v(xfe.xfvf_cg.r1_a, xfe.xfvf_cs.r1_a) vrf_emf lin %(points)d %(start)s %(stop)s 1
setplot previous
write nf_rf.raw

noise v(xfe.out_cg, xfe.out_cs) vrf_emf lin %(points)d %(start)s %(stop)s 1
setplot previous
write nf_lna.raw
.endc
.end
