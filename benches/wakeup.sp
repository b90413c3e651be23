wakeup: enable to every bias current within 2 % and the baseband common mode within 10 mV

.include benches/harness.spice

* RUNS
* wake = 0: reference run from the enabled operating point, LO running, for the final values.
* wake = 1: power-down with both outputs pulled to vdd (a start-up kick), en rising at 0.1 us.
.param wake = 0
ven en_drive 0 PWL(0 {vdd * (1 - wake)} 0.1u {vdd * (1 - wake)} 0.1001u {vdd})
vrf_emf emf 0 DC 0

* The kick is part of the bench: a switch from each output to vdd, released as en rises.
vkick kick 0 PWL(0 {vdd * wake} 0.1u {vdd * wake} 0.1001u 0)
skick_p vdd_bb bb_p kick 0 kick_switch
skick_n vdd_bb bb_n kick 0 kick_switch
.model kick_switch sw vt=0.9 vh=0 ron=100 roff=1e12

.control
* The LNA's branches are watched as the drops across its loads (Rcg, and Rcs at code 8), which
* settle exactly as the currents through them and keep their net names in the extracted LNA.
set nodes = ( v(bb_p) v(bb_n) v(xfe.vcm) v(vdd_rf) v(xfe.out_cg) v(xfe.out_cs) )
set currents = ( @m.xfe.xfvf_cg.xmps.msky130_fd_pr__pfet_01v8[id] @m.xfe.xfvf_cs.xmps.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xtia.xmt.msky130_fd_pr__pfet_01v8[id] @m.xfe.xtia.xm5.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xtia.xmct.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xbias.xmn100.msky130_fd_pr__nfet_01v8[id] @m.xfe.xbias.xmrep.msky130_fd_pr__nfet_01v8[id] )

* No RF runs here, so a 50 ps step limit serves: at 20 ps the figures came out the same at tt and
* ss_cold, and the runs took a quarter longer.
* The records of 1 us and 2.5 us gave the same figures at tt, ss_cold and ss_hot as records of 1.5 and
* 3 us, in three quarters of the time, which CI needs.
save $nodes $currents
tran 20p 1u 0 50p
let lna_cg = v(vdd_rf) - v(xfe.out_cg)
let lna_cs = v(vdd_rf) - v(xfe.out_cs)
wrdata wakeup_reference.dat v(bb_p) v(bb_n) v(xfe.vcm) lna_cg lna_cs $currents

* reset clears the save list, and wrdata then writes each device current as its last value alone
alterparam wake = 1
reset
save $nodes $currents
tran 20p 2.5u 0 50p
let lna_cg = v(vdd_rf) - v(xfe.out_cg)
let lna_cs = v(vdd_rf) - v(xfe.out_cs)
wrdata wakeup.dat v(bb_p) v(bb_n) v(xfe.vcm) lna_cg lna_cs $currents
.endc
.end
