cordon-pll closed loop on transistors
.include ../spice/pll_top.spice
.param vdd=1.8 tstop=6u tmax=20p resume_level=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
.include reference.inc
.include logic.inc
.include controls.inc

* reference driver
xref1 ref_source 0 0 vddd vddd ref_bar sky130_fd_sc_hd__inv_1
xref2 ref_bar 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* logic input pins, at the kit flip-flop's clock and data pin capacitance
cl_ref ref 0 1.8f
cl_fb fb 0 1.8f
cl_early early 0 1.8f

xtop vdda 0 ref
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ en_bias bias_fast en_pump en_div en_out fb early clk_out pll_top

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
