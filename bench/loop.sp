cordon-pll closed loop on transistors
.include ../spice/pll_top.spice
.param vdd=1.8 tstop=6u tmax=20p resume_level=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
.include reference.inc
.include loop_logic.inc
.include controls.inc

* reference driver
xref1 ref_source 0 0 vddd vddd ref_bar sky130_fd_sc_hd__inv_1
xref2 ref_bar 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* control drivers
xd_code9 n_code9 0 0 vddd vddd code9 sky130_fd_sc_hd__inv_1
xd_code8 n_code8 0 0 vddd vddd code8 sky130_fd_sc_hd__inv_1
xd_code7 n_code7 0 0 vddd vddd code7 sky130_fd_sc_hd__inv_1
xd_code6 n_code6 0 0 vddd vddd code6 sky130_fd_sc_hd__inv_1
xd_code5 n_code5 0 0 vddd vddd code5 sky130_fd_sc_hd__inv_1
xd_code4 n_code4 0 0 vddd vddd code4 sky130_fd_sc_hd__inv_1
xd_code3 n_code3 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_1
xd_code2 n_code2 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_1
xd_code1 n_code1 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_1
xd_code0 n_code0 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_1
xd_band2 n_band2 0 0 vddd vddd band2 sky130_fd_sc_hd__inv_1
xd_band1 n_band1 0 0 vddd vddd band1 sky130_fd_sc_hd__inv_1
xd_band0 n_band0 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_1
xd_trim5 n_trim5 0 0 vddd vddd trim5 sky130_fd_sc_hd__inv_1
xd_trim4 n_trim4 0 0 vddd vddd trim4 sky130_fd_sc_hd__inv_1
xd_trim3 n_trim3 0 0 vddd vddd trim3 sky130_fd_sc_hd__inv_1
xd_trim2 n_trim2 0 0 vddd vddd trim2 sky130_fd_sc_hd__inv_1
xd_trim1 n_trim1 0 0 vddd vddd trim1 sky130_fd_sc_hd__inv_1
xd_trim0 n_trim0 0 0 vddd vddd trim0 sky130_fd_sc_hd__inv_1
xd_sel1 n_sel1 0 0 vddd vddd sel1 sky130_fd_sc_hd__inv_1
xd_sel0 n_sel0 0 0 vddd vddd sel0 sky130_fd_sc_hd__inv_1
xd_en_bias n_en_bias 0 0 vddd vddd en_bias sky130_fd_sc_hd__inv_1
xd_en_pump n_en_pump 0 0 vddd vddd en_pump sky130_fd_sc_hd__inv_1
xd_en_div n_en_div 0 0 vddd vddd en_div sky130_fd_sc_hd__inv_1
xd_en_out n_en_out 0 0 vddd vddd en_out sky130_fd_sc_hd__inv_1

* logic input pins, at the kit flip-flop's clock and data pin capacitance
cl_ref ref 0 1.8f
cl_fb fb 0 1.8f
cl_early early 0 1.8f

xtop vdda 0 ref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ en_bias bias_fast en_pump en_div en_out fb early clk_out pll_top
vbias_fast bias_fast 0 0

* clock tree root and its wire
cload clk_out 0 0.5p

* d_cosim drops trtol to 1, which doubles the time points at no gain in accuracy
* device bypass stays off because it made the locked loop wander by 17 ps rms
.option klu bypass=0 xtrtol=7
.tran {tmax} {tstop} 0 {tmax}
.save v(ref) v(fb) v(clk_out) v(early) v(xtop.vprop) v(xtop.vref) v(xtop.iin) i(vdda) v(lock)
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(fb) v(clk_out) v(early) v(xtop.vprop) v(xtop.vref) v(xtop.iin) i(vdda) v(lock) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage all
.endc
.end
