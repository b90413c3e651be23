* Behavioural front end on the Verilog-A modules of model/wurx_fe.va, with the pins of wurx_fe.
* A deck that uses it gives the .model cards wurx_lna_fit, wurx_fvf_cg_fit, wurx_fvf_cs_fit,
* wurx_mixer_fit and wurx_tia_fit, with the fitted parameters of its corner.

.subckt wurx_fe_model rf_in lo_p lo_n bb_p bb_n iref en trim0 trim1 trim2 trim3 test_cg test_cs vdd_rf vdd_bb vdd_lo vss

nlna rf_in out_cg out_cs trim0 trim1 trim2 trim3 vdd_bb vss wurx_lna_fit

* test_cs mutes the follower on out_cg, test_cg the one on out_cs
nfvf_cg out_cg i_p test_cs vdd_bb vss wurx_fvf_cg_fit
nfvf_cs out_cs i_n test_cg vdd_bb vss wurx_fvf_cs_fit

nmixer i_p i_n lo_p lo_n if_p if_n vss wurx_mixer_fit
ntia if_p if_n bb_p bb_n vss wurx_tia_fit

* reference input near 0.6 V at 10 uA, as the bias block's diode
rref iref vss 60k

.ends wurx_fe_model
