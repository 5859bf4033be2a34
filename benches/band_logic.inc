* band logic in d_cosim
* the bench script replaces @KIMSETT_COSIM_VVP@ with the absolute path of
* build/rtl/kimsett_ctrl_cosim.vvp, so a deck in any folder finds the logic.
* the deck must set .param vdd.

.subckt band_logic ref fb comp_hi comp_lo rst_n track_en closing p0 p1 p2 p3 p4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner locked lol done at_limit b0 b1 b2 b3 b4 vdd vss

* inputs at half supply
ainputs [ref fb comp_hi comp_lo rst_n track_en closing p4 p3 p2 p1 p0]
+ [d_ref d_fb d_hi d_lo d_rst d_track d_closing d_p4 d_p3 d_p2 d_p1 d_p0] band_logic_in
.model band_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the first node of each vector is its most significant bit, and icarus keeps
* the port order, so th30 leads and the status vector follows it.
alogic [d_ref d_fb d_hi d_lo d_rst d_track d_closing d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23 d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0
+ d_slew d_precharge d_inner d_locked d_lol d_done d_limit d_b4 d_b3 d_b2 d_b1 d_b0] band_logic_rtl
.model band_logic_rtl d_cosim simulation="ivlng" sim_args=["@KIMSETT_COSIM_VVP@"] delay=20p

* outputs to 0 and vdd
aoutputs [d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_th6 d_th7 d_th8 d_th9 d_th10 d_th11 d_th12 d_th13 d_th14 d_th15 d_th16 d_th17 d_th18 d_th19 d_th20 d_th21 d_th22 d_th23 d_th24 d_th25 d_th26 d_th27 d_th28 d_th29 d_th30
+ d_slew d_precharge d_inner d_locked d_lol d_done d_limit d_b0 d_b1 d_b2 d_b3 d_b4]
+ [th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner locked lol done at_limit b0 b1 b2 b3 b4] band_logic_out
.model band_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

.ends band_logic
