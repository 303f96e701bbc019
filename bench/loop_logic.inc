* loop logic in co-simulation
vreset_n reset_n 0 {vdd}
vresume resume 0 {resume_level}
abridge_in [reset_n resume early fb ref] [reset_d resume_d early_d fb_d ref_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [reset_d resume_d early_d fb_d ref_d]
+ [loss_d lock_d en_out_d en_div_d en_pump_d en_bias_d sel1_d sel0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d band2_d band1_d band0_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=1p

* each control leaves the logic inverted, so the kit inverter ahead of the block restores it
ainv_code9 code9_d code9_n inverter
ainv_code8 code8_d code8_n inverter
ainv_code7 code7_d code7_n inverter
ainv_code6 code6_d code6_n inverter
ainv_code5 code5_d code5_n inverter
ainv_code4 code4_d code4_n inverter
ainv_code3 code3_d code3_n inverter
ainv_code2 code2_d code2_n inverter
ainv_code1 code1_d code1_n inverter
ainv_code0 code0_d code0_n inverter
ainv_band2 band2_d band2_n inverter
ainv_band1 band1_d band1_n inverter
ainv_band0 band0_d band0_n inverter
ainv_trim5 trim5_d trim5_n inverter
ainv_trim4 trim4_d trim4_n inverter
ainv_trim3 trim3_d trim3_n inverter
ainv_trim2 trim2_d trim2_n inverter
ainv_trim1 trim1_d trim1_n inverter
ainv_trim0 trim0_d trim0_n inverter
ainv_sel1 sel1_d sel1_n inverter
ainv_sel0 sel0_d sel0_n inverter
ainv_en_bias en_bias_d en_bias_n inverter
ainv_en_pump en_pump_d en_pump_n inverter
ainv_en_div en_div_d en_div_n inverter
ainv_en_out en_out_d en_out_n inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
abridge_out [code9_n code8_n code7_n code6_n code5_n code4_n code3_n code2_n code1_n code0_n band2_n band1_n band0_n trim5_n trim4_n trim3_n trim2_n trim1_n trim0_n sel1_n sel0_n en_bias_n en_pump_n en_div_n en_out_n]
+ [b_code9 b_code8 b_code7 b_code6 b_code5 b_code4 b_code3 b_code2 b_code1 b_code0 b_band2 b_band1 b_band0 b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0 b_sel1 b_sel0 b_en_bias b_en_pump b_en_div b_en_out] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* output resistance of the logic's register, which also lets .ic hold the driver inputs through the operating point
rout_code9 b_code9 n_code9 20k
rout_code8 b_code8 n_code8 20k
rout_code7 b_code7 n_code7 20k
rout_code6 b_code6 n_code6 20k
rout_code5 b_code5 n_code5 20k
rout_code4 b_code4 n_code4 20k
rout_code3 b_code3 n_code3 20k
rout_code2 b_code2 n_code2 20k
rout_code1 b_code1 n_code1 20k
rout_code0 b_code0 n_code0 20k
rout_band2 b_band2 n_band2 20k
rout_band1 b_band1 n_band1 20k
rout_band0 b_band0 n_band0 20k
rout_trim5 b_trim5 n_trim5 20k
rout_trim4 b_trim4 n_trim4 20k
rout_trim3 b_trim3 n_trim3 20k
rout_trim2 b_trim2 n_trim2 20k
rout_trim1 b_trim1 n_trim1 20k
rout_trim0 b_trim0 n_trim0 20k
rout_sel1 b_sel1 n_sel1 20k
rout_sel0 b_sel0 n_sel0 20k
rout_en_bias b_en_bias n_en_bias 20k
rout_en_pump b_en_pump n_en_pump 20k
rout_en_div b_en_div n_en_div 20k
rout_en_out b_en_out n_en_out 20k
abridge_flag [lock_d loss_d] [lock loss] bridge_flag
.model bridge_flag dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
