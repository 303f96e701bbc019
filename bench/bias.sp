pll_bias start-up and operating point
.include ../spice/pll_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
vramp vddr 0 pwl(0 0 1u {vdd})

* enable through a kit buffer, rising at 100 ns
ven enin 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
xben enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* filter bypass for the first 190 reference cycles, as the sequencer drives it
vfast fastin 0 pulse(0 {vdd} 100n 100p 100p 3.8u 20u)
xbfast fastin 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2

xbias vddb 0 en fast ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias

* the ring's 115 unit gates on vbp
xring vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=115 ad=1.16 as=1.16 pd=8.58 ps=8.58

* receiving diodes, as the pump, dac and v-to-i place them
vmcp dcp ibcp 0
xdcp dcp dcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdac ddac ibdac 0
xddac ddac ddac vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmvi dvi ibvi 0
xdvi dvi dvi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit pmos source at the top of the ring supply, 1.15 v
xup up vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupc upd vbpc up vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmup upd 0 1.15

* unit nmos source from 0.5 v
xun un vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunc und vbnc un 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmun und 0 0.5

* the same at the top of the sink range
xunt unt vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuntc undt vbnc unt 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmunt undt 0 {vdd-0.3}

* the pmos unit at the bottom of the ring's supply range
xupl upl vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuplc upld vbpc upl vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmupl upld 0 0.8

* second copy started by the supply ramp with EN tied high
xbenr vddr 0 0 vddr vddr enr sky130_fd_sc_hd__buf_2
vfastr fastr 0 pwl(0 0 1u {vdd} 4.8u {vdd} 4.8001u 0)
xbiasr vddr 0 enr fastr ibcpr ibdacr ibvir vbpr vbpcr vbnr vbncr vrefr pll_bias
vmcpr dcpr ibcpr 0
xdcpr dcpr dcpr vddr vddr sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddacr ibdacr ibdacr vddr vddr sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvir ibvir ibvir vddr vddr sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* third copy with EN high from the start, so the transient begins at its operating point
vddop vddo 0 {vdd}
xbiaso vddo 0 vddo 0 ibcpo ibdaco ibvio vbpo vbpco vbno vbnco vrefo pll_bias
vmcpo dcpo ibcpo 0
xdcpo dcpo dcpo vddo vddo sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdaco ddaco ibdaco 0
xddaco ddaco ddaco vddo vddo sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmvio dvio ibvio 0
xdvio dvio dvio vddo vddo sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fourth copy with its core node forced, to count the equilibria
vfp xbiass.pb 0 dc 0
xbiass vdd 0 vdd 0 ibcps ibdacs ibvis vbps vbpcs vbns vbncs vrefs pll_bias

* fifth copy with the threshold core's node forced
vft xbiast.ty 0 dc 0
xbiast vdd 0 vdd 0 ibcpt ibdact ibvit vbpt vbpct vbnt vbnct vreft pll_bias

.control
set num_threads=1

* every sign change of the forced current is an equilibrium, and only the running one may exist
dc vfp 0 1.8 0.005
let above = i(vfp) gt 0
let steps = length(above)
let equilibria = mean(abs(above[1,steps-1] - above[0,steps-2]))*(steps-1)
print equilibria
dc vft 0 1.8 0.005
let above = i(vft) gt 0
let steps = length(above)
let equilibria_threshold = mean(abs(above[1,steps-1] - above[0,steps-2]))*(steps-1)
print equilibria_threshold
tran 0.5n 6u
let icp = i(vmcp)*1e6

* final operating point
meas tran avg_vdd avg v(vdd) from=5.8u to=6u
meas tran avg_cp avg icp from=5.8u to=6u
meas tran avg_dac avg i(vmdac) from=5.8u to=6u
meas tran avg_vi avg i(vmvi) from=5.8u to=6u
meas tran avg_unit_p avg i(vmup) from=5.8u to=6u
meas tran avg_unit_n avg i(vmun) from=5.8u to=6u
meas tran avg_vref avg v(vref) from=5.8u to=6u
meas tran avg_supply avg i(vbias) from=5.8u to=6u
meas tran avg_ramp avg i(vmcpr) from=5.8u to=6u
meas tran avg_unit_n_top avg i(vmunt) from=5.8u to=6u
meas tran avg_unit_p_low avg i(vmupl) from=5.8u to=6u
meas tran avg_off avg icp from=50n to=90n
let ib_cp_ua = avg_cp
let ib_dac_ua = avg_dac*1e6
let ib_vi_ua = avg_vi*1e6
let i_unit_p_ua = avg_unit_p*1e6
let i_unit_n_ua = -avg_unit_n*1e6
let vref_v = avg_vref
let bias_power_mw = -avg_supply*avg_vdd*1e3
let ib_cp_ramp_ua = avg_ramp*1e6
let i_unit_n_top_ua = -avg_unit_n_top*1e6
let i_unit_p_low_ua = avg_unit_p_low*1e6
let ib_cp_off_ua = avg_off

* start-up, from EN at half supply to the last exit from a 5 % band
meas tran t_en when v(en)=0.9 rise=1
let outside = abs(icp - ib_cp_ua) gt 0.05*ib_cp_ua
let startup_ns = (vecmax(time*outside) - t_en)*1e9

* the same for the unit pmos source, which also waits for vbpc
let iup = i(vmup)*1e6
let outside_p = abs(iup - i_unit_p_ua) gt 0.05*i_unit_p_ua
let startup_unit_p_ns = (vecmax(time*outside_p) - t_en)*1e9

* the same for the ramped copy, counted from the start of the ramp
let icpr = i(vmcpr)*1e6
let outside_ramp = abs(icpr - ib_cp_ramp_ua) gt 0.05*ib_cp_ramp_ua
let startup_ramp_ns = vecmax(time*outside_ramp)*1e9

print ib_cp_ua ib_dac_ua ib_vi_ua i_unit_p_ua i_unit_n_ua vref_v startup_ns bias_power_mw ib_cp_ramp_ua
print startup_ramp_ns i_unit_p_low_ua i_unit_n_top_ua ib_cp_off_ua startup_unit_p_ns

* operating point against the same nodes after 2 us
meas tran op_vbp find v(vbpo) at=0
meas tran op_vbpc find v(vbpco) at=0
meas tran op_vbn find v(vbno) at=0
meas tran op_vbnc find v(vbnco) at=0
meas tran op_vref find v(vrefo) at=0
meas tran op_cp find i(vmcpo) at=0
meas tran op_dac find i(vmdaco) at=0
meas tran op_vi find i(vmvio) at=0
meas tran end_vbp find v(vbpo) at=2u
meas tran end_vbpc find v(vbpco) at=2u
meas tran end_vbn find v(vbno) at=2u
meas tran end_vbnc find v(vbnco) at=2u
meas tran end_vref find v(vrefo) at=2u
meas tran end_cp find i(vmcpo) at=2u
meas tran end_dac find i(vmdaco) at=2u
meas tran end_vi find i(vmvio) at=2u
let op_values = vector(8)
let end_values = vector(8)
let op_values[0] = op_vbp
let op_values[1] = op_vbpc
let op_values[2] = op_vbn
let op_values[3] = op_vbnc
let op_values[4] = op_vref
let op_values[5] = op_cp
let op_values[6] = op_dac
let op_values[7] = op_vi
let end_values[0] = end_vbp
let end_values[1] = end_vbpc
let end_values[2] = end_vbn
let end_values[3] = end_vbnc
let end_values[4] = end_vref
let end_values[5] = end_cp
let end_values[6] = end_dac
let end_values[7] = end_vi
let op_error_pct = vecmax(abs(op_values - end_values)/abs(end_values))*100
print op_error_pct
.endc
.end
