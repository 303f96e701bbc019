cordon-pll closed loop with the oscillator and dividers behavioural
.include ../spice/pll_bias.spice
.include ../spice/pll_pfd.spice
.include ../spice/pll_cp.spice
.include ../spice/pll_bbpd.spice
.param vdd=1.8 tstop=6u tmax=200p resume_level=0 loop_closed=1
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
.include reference.inc
.include logic.inc
.include controls.inc
.include oscillator.inc

* reference driver
xref1 ref_source 0 0 vddd vddd ref_bar sky130_fd_sc_hd__inv_1
xref2 ref_bar 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* logic input pins, at the kit flip-flop's clock and data pin capacitance
cl_ref ref 0 1.8f
cl_fb fb 0 1.8f
cl_early early 0 1.8f

* blocks on transistors, wired as pll_top wires them
xbias vdda 0 en_bias bias_fast ib_cp ib_dac ib_vi vbp vbpc vbn vbnc vref pll_bias
xpfd vdda 0 ref fb up upb dn dnb pll_pfd
xcp vdda 0 up upb dn dnb en_pump trim5 trim4 trim3 trim2 trim1 trim0 ib_cp vref vprop pll_cp
xbbpd vdda 0 ref fb early pll_bbpd

* wires between blocks
cw_ib_cp ib_cp 0 20f
cw_ib_dac ib_dac 0 20f
cw_ib_vi ib_vi 0 20f
cw_vbp vbp 0 30f
cw_vbpc vbpc 0 30f
cw_vbn vbn 0 5f
cw_vbnc vbnc 0 5f
cw_vref vref 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vprop vprop 0 5f
cw_fb fb 0 10f
cw_early early 0 10f
cw_ref ref 0 10f

* in place of the DAC and the V-to-I: their bias diodes, and the V-to-I's input pair on VPROP
* The pair's 73 fF is taken from an AC run of pll_vi at tt. It adds a tenth to the filter's
* capacitor, which the ripple and so the spur follow.
xdac_in ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvi_in ib_vi ib_vi vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvi_in vprop 0 73f

* integral code and band from the logic's lines
bcode code 0 v = (512 * v(code9) + 256 * v(code8) + 128 * v(code7) + 64 * v(code6) + 32 * v(code5)
+ + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}
bband band 0 v = (4 * v(band2) + 2 * v(band1) + v(band0)) / {vdd}

* V-to-I in DAC LSBs of band 4, bounded to its range, then the mirror pole
bvi vi_in 0 v = {lsb_per_volt} * min(max(v(vprop) - v(vref), {vprop_low}), {vprop_high})
rvi vi_in vi 1000
cvi vi 0 {1 / (2 * 3.141592653589793 * 1000 * mirror_pole_hz)}

* CLK_OUT frequency above the target in MHz, linear in code within a band, then the supply pole of the preset band
* The node carries the difference, because the simulator's tolerances scale with a node's value.
bring ring_in 0 v = 1e-6 * (v(band) < 0.5 ? {f_low0 - target_hz} + {f_lsb0} * (v(code) + v(vi)) :
+ v(band) < 1.5 ? {f_low1 - target_hz} + {f_lsb1} * (v(code) + v(vi)) :
+ v(band) < 2.5 ? {f_low2 - target_hz} + {f_lsb2} * (v(code) + v(vi)) :
+ v(band) < 3.5 ? {f_low3 - target_hz} + {f_lsb3} * (v(code) + v(vi)) :
+ v(band) < 4.5 ? {f_low4 - target_hz} + {f_lsb4} * (v(code) + v(vi)) :
+ v(band) < 5.5 ? {f_low5 - target_hz} + {f_lsb5} * (v(code) + v(vi)) :
+ v(band) < 6.5 ? {f_low6 - target_hz} + {f_lsb6} * (v(code) + v(vi)) :
+ {f_low7 - target_hz} + {f_lsb7} * (v(code) + v(vi)))
rring ring_in ring_mhz 1000
cring ring_mhz 0 {1 / (2 * 3.141592653589793 * 1000 * supply_pole_hz)}

* CLK_OUT phase above the target's, in cycles
* The source is held off through the operating point, which would otherwise charge the
* capacitor through its leak, and with loop_closed=0 throughout, for the pump's own run.
bexcess 0 excess i = time > 0 ? {loop_closed} * 1e-3 * v(ring_mhz) : 0
cexcess excess 0 1n
rexcess excess 0 1e12

* FB from the phase divided by N, leaving through a copy of the divider's output inverter
* The divided phase passes zero at first_fb_s, where FB's first edge starts.
bfb fb_n 0 v = {vdd / 2} * (1 - tanh(100 * sin(2 * pi * ({target_hz} * (time - {first_fb_s}) + v(excess)) / {ratio})))
xmnq fb fb_n 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpq fb fb_n vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_q fb 0 2f

* d_cosim drops trtol to 1, which doubles the time points at no gain in accuracy
* device bypass stays off, as in the transistor loop
* REF's source has corners every 20 ps about its rising edges, which hold the time step short
* where the edges and the pump pulses fall, and tmax bounds it between them. The first step is a
* tenth of the print step, so the logic loads its preset on short steps.
.option klu bypass=0 xtrtol=7
.tran 20p {tstop} 0 {tmax}
.save v(ref) v(fb) v(early) v(vprop) v(vref) v(excess) v(ring_mhz) v(lock) v(band)
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(fb) v(early) v(vprop) v(vref) v(excess) v(ring_mhz) v(lock) v(band) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage all
.endc
.end
