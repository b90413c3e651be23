* BENCH SURROUNDINGS
* Supplies, reference, control pins, LO, RF source and load of the macro, without the macro.
* A deck that includes it drives en_drive and emf itself. Trim code 8 and both test pins low by default.

.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vrf vdd_rf 0 {vdd}
vbb vdd_bb 0 {vdd}
vlo vdd_lo 0 {vdd}
vref vdd_ref 0 {vdd}
xref iref vdd_ref wurx_reference

* CONTROL PINS THROUGH 1 KOHM
ren en_drive en 1k
vtrim3 trim3_drive 0 {vdd}
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
vtest_cg test_cg_drive 0 0
vtest_cs test_cs_drive 0 0
rtest_cg test_cg_drive test_cg 1k
rtest_cs test_cs_drive test_cs 1k

* SIGNALS
xsource emf port rf_in 0 wurx_rf_source
xlo lo_p lo_n 0 wurx_lo_source

xload bb_p bb_n wurx_bb_load
