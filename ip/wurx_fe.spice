.subckt wurx_fe rf_in lo_p lo_n bb_p bb_n iref en trim0 trim1 trim2 trim3 test_cg test_cs vdd_rf vdd_bb vdd_lo vss

* BIAS
xbias iref en vg_cg ib_cs ib_fvf_p ib_fvf_n ib_tia vcm settle vdd_bb vss wurx_bias

* RF PATH
xlna rf_in out_cg out_cs vg_cg ib_cs trim0 trim1 trim2 trim3 en settle vdd_rf vss wurx_lna
* test_cs mutes the follower on out_cg, test_cg the one on out_cs
xfvf_cg out_cg i_p fvf_cg_loop fvf_cg_loop ib_fvf_p test_cs en settle vdd_bb vss wurx_fvf
xfvf_cs out_cs i_n fvf_cs_loop fvf_cs_loop ib_fvf_n test_cg en settle vdd_bb vss wurx_fvf

* MIXER AND LO
xlobuf lo_p lo_n en lo_sw_p lo_sw_n vdd_lo vss wurx_lobuf
xmixer i_p i_n lo_sw_p lo_sw_n if_p if_n vss wurx_mixer

* BASEBAND
* fb_p and fb_n are tied to the outputs here, so loop benches can open both TIA loops at one place
xtia if_p if_n bb_p bb_n bb_p bb_n ib_tia vcm en settle vdd_bb vss wurx_tia

.ends wurx_fe
