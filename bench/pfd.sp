pll_pfd pulse widths against skew, loaded by the pump
.include ../spice/pll_pfd.spice
.include ../spice/pll_cp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}

* reference and feedback clocks, feedback delayed by the skew of each copy
.subckt skewed_clocks vdd ref fb skew=0
vrefs refs 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
xdrvref1 refs 0 0 vdd vdd refm sky130_fd_sc_hd__inv_2
xdrvref2 refm 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfbs fbs 0 pulse(0 {vdd} {1n+skew*1p} 50p 50p 9.95n 20n)
xdrvfb1 fbs 0 0 vdd vdd fbm sky130_fd_sc_hd__inv_2
xdrvfb2 fbm 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
.ends skewed_clocks

* each detector drives its own pump at code 26
.subckt loaded_pfd vdd ref fb up dn
xpfd vdd 0 ref fb up upb dn dnb pll_pfd
xcp vdd 0 up upb dn dnb vdd 0 vdd vdd 0 vdd 0 ib_cp vref vprop pll_cp
xrib vdd ib_diode 0 sky130_fd_pr__res_high_po w=0.35 l=102.7
xmnib ib_diode ib_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmns ib_cp ib_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xrv1 vdd vref 0 sky130_fd_pr__res_high_po w=0.69 l=84
xrv2 vref 0 0 sky130_fd_pr__res_high_po w=0.69 l=84
xcv vref 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_ref ref 0 5f
cw_fb fb 0 5f
.ends loaded_pfd

xclk_zero vdd ref_zero fb_zero skewed_clocks skew=0
xclk_lead10 vdd ref_lead10 fb_lead10 skewed_clocks skew=10
xclk_lead20 vdd ref_lead20 fb_lead20 skewed_clocks skew=20
xclk_lead1000 vdd ref_lead1000 fb_lead1000 skewed_clocks skew=1000
xclk_lag20 vdd ref_lag20 fb_lag20 skewed_clocks skew=-20
xzero vdd ref_zero fb_zero up_zero dn_zero loaded_pfd
xlead10 vdd ref_lead10 fb_lead10 up_lead10 dn_lead10 loaded_pfd
xlead20 vdd ref_lead20 fb_lead20 up_lead20 dn_lead20 loaded_pfd
xlead1000 vdd ref_lead1000 fb_lead1000 up_lead1000 dn_lead1000 loaded_pfd
xlag20 vdd ref_lag20 fb_lag20 up_lag20 dn_lag20 loaded_pfd

* start with both outputs low to avoid a copy that begins a cycle slipped
.ic v(xzero.xpfd.ref_hold)={vdd} v(xzero.xpfd.fb_hold)={vdd}
.ic v(xlead10.xpfd.ref_hold)={vdd} v(xlead10.xpfd.fb_hold)={vdd}
.ic v(xlead20.xpfd.ref_hold)={vdd} v(xlead20.xpfd.fb_hold)={vdd}
.ic v(xlead1000.xpfd.ref_hold)={vdd} v(xlead1000.xpfd.fb_hold)={vdd}
.ic v(xlag20.xpfd.ref_hold)={vdd} v(xlag20.xpfd.fb_hold)={vdd}

.control
set num_threads=1

* the clocks start at 1 ns, and the second cycle (edges at 21 ns) is read, since it matches the third to
* 0.01 ps and the first still carries the initial state
tran 5p 24n 0 5p
let half = v(vdd)[0] / 2
meas tran up_zero_s trig v(up_zero) val=$&half td=20n rise=1 targ v(up_zero) val=$&half td=20n fall=1
meas tran dn_zero_s trig v(dn_zero) val=$&half td=20n rise=1 targ v(dn_zero) val=$&half td=20n fall=1
meas tran up_lead10_s trig v(up_lead10) val=$&half td=20n rise=1 targ v(up_lead10) val=$&half td=20n fall=1
meas tran dn_lead10_s trig v(dn_lead10) val=$&half td=20n rise=1 targ v(dn_lead10) val=$&half td=20n fall=1
meas tran up_lead20_s trig v(up_lead20) val=$&half td=20n rise=1 targ v(up_lead20) val=$&half td=20n fall=1
meas tran dn_lead20_s trig v(dn_lead20) val=$&half td=20n rise=1 targ v(dn_lead20) val=$&half td=20n fall=1
meas tran up_lead1000_s trig v(up_lead1000) val=$&half td=20n rise=1 targ v(up_lead1000) val=$&half td=20n fall=1
meas tran dn_lead1000_s trig v(dn_lead1000) val=$&half td=20n rise=1 targ v(dn_lead1000) val=$&half td=20n fall=1
meas tran up_lag20_s trig v(up_lag20) val=$&half td=20n rise=1 targ v(up_lag20) val=$&half td=20n fall=1
meas tran dn_lag20_s trig v(dn_lag20) val=$&half td=20n rise=1 targ v(dn_lag20) val=$&half td=20n fall=1
meas tran both_start_s when v(dn_zero)=$&half td=20n rise=1
meas tran both_end_s when v(up_zero)=$&half td=20n fall=1
meas tran ref_edge_s when v(ref_zero)=$&half td=20n rise=1
meas tran up_edge_s when v(up_zero)=$&half td=20n rise=1

* complements, crossing offset of each pair
meas tran upb_edge_s when v(xzero.upb)=$&half td=20n fall=1
meas tran dnb_edge_s when v(xzero.dnb)=$&half td=20n fall=1
meas tran dn_edge_s when v(dn_zero)=$&half td=20n rise=1

let reset_ps = (both_end_s - both_start_s) * 1e12
let up_ps_p0 = up_zero_s * 1e12
let dn_ps_p0 = dn_zero_s * 1e12
let up_ps_p10 = up_lead10_s * 1e12
let up_ps_p20 = up_lead20_s * 1e12
let up_ps_p1000 = up_lead1000_s * 1e12
let dn_ps_m20 = dn_lag20_s * 1e12
let net_ps_p10 = (up_lead10_s - dn_lead10_s) * 1e12
let net_ps_p20 = (up_lead20_s - dn_lead20_s) * 1e12
let net_ps_p1000 = (up_lead1000_s - dn_lead1000_s) * 1e12
let net_ps_m20 = (up_lag20_s - dn_lag20_s) * 1e12
let clk_to_up_ps = (up_edge_s - ref_edge_s) * 1e12
let upb_skew_ps = (upb_edge_s - up_edge_s) * 1e12
let dnb_skew_ps = (dnb_edge_s - dn_edge_s) * 1e12
print reset_ps up_ps_p0 dn_ps_p0 up_ps_p10 up_ps_p20 up_ps_p1000 dn_ps_m20
print net_ps_p10 net_ps_p20 net_ps_p1000 net_ps_m20 clk_to_up_ps upb_skew_ps dnb_skew_ps
.endc

.end
