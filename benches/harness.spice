* BENCH HARNESS
* The macro in its bench surroundings

.include ip/wurx_fe.spice
.include benches/surroundings.spice

xfe rf_in lo_p lo_n bb_p bb_n iref en trim0 trim1 trim2 trim3 test_cg test_cs vdd_rf vdd_bb vdd_lo 0 wurx_fe
