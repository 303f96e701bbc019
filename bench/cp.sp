pll_cp pump currents over trim and output level, and the proportional pulse
.include ../spice/pll_cp.spice
.include ../spice/pll_pfd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* static levels of the dc pump, ones or zeros
.param up_on=0 dn_on=0 en_on=1 dv=0
.param b5=0 b4=1 b3=0 b2=0 b1=1 b0=1

vdd vdd 0 {vdd}

* 10 uA sinks, a resistor into an nmos diode
xrib vdd ib_diode 0 sky130_fd_pr__res_high_po w=0.35 l=102.7
xmnib ib_diode ib_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmnsa ib_a ib_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmnsb ib_b ib_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
vmib ib_pin_a ib_a 0

* mid-supply references, one for each pump
xrva1 vdd vref_a 0 sky130_fd_pr__res_high_po w=0.69 l=84
xrva2 vref_a 0 0 sky130_fd_pr__res_high_po w=0.69 l=84
xcva vref_a 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrvb1 vdd vref_b 0 sky130_fd_pr__res_high_po w=0.69 l=84
xrvb2 vref_b 0 0 sky130_fd_pr__res_high_po w=0.69 l=84
xcvb vref_b 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* dc pump, output held against its own reference
* the held source sits between VPROP and VREF and returns the filter and steered currents locally
vupa up_a 0 {vdd*up_on}
vupba upb_a 0 {vdd*(1-up_on)}
vdna dn_a 0 {vdd*dn_on}
vdnba dnb_a 0 {vdd*(1-dn_on)}
vena en_a 0 {vdd*en_on}
vt5a t5_a 0 {vdd*b5}
vt4a t4_a 0 {vdd*b4}
vt3a t3_a 0 {vdd*b3}
vt2a t2_a 0 {vdd*b2}
vt1a t1_a 0 {vdd*b1}
vt0a t0_a 0 {vdd*b0}
xcpa vdd 0 up_a upb_a dn_a dnb_a en_a t5_a t4_a t3_a t2_a t1_a t0_a ib_pin_a vref_a vprop_a pll_cp
vhold vprop_a vref_a {dv}

* pumped by the detector, reference leading by 200 ps
vrefs refs 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vfbs fbs 0 pulse(0 {vdd} 5.2n 50p 50p 9.95n 20n)
xdrvref1 refs 0 0 vdd vdd refm sky130_fd_sc_hd__inv_2
xdrvref2 refm 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
xdrvfb1 fbs 0 0 vdd vdd fbm sky130_fd_sc_hd__inv_2
xdrvfb2 fbm 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_2
xpfd vdd 0 ref_b fb_b up_b upb_b dn_b dnb_b pll_pfd
xcpb vdd 0 up_b upb_b dn_b dnb_b vdd 0 vdd 0 0 vdd vdd ib_b vref_b vprop_b pll_cp

.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

cw_ib_a ib_a 0 5f
cw_ib_b ib_b 0 5f
cw_ref_b ref_b 0 5f
cw_fb_b fb_b 0 5f

.control
set num_threads=1

* proportional pulse
tran 5p 200n 0 5p
let vdiff = v(vprop_b) - v(vref_b)
meas tran vpk max vdiff from=180n to=200n
meas tran vavg avg vdiff from=160n to=200n
let vprop_peak_mv = vpk * 1e3
let vprop_avg_mv = vavg * 1e3
print vprop_peak_mv vprop_avg_mv

* held pump currents at three output levels
foreach code 19 0 63
  let c = $code
  let bit0 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit1 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit2 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit3 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit4 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit5 = c - 2 * floor(c / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  foreach state 0 1 2
    let up_state = $state eq 1
    let dn_state = $state eq 2
    alterparam up_on = $&up_state
    alterparam dn_on = $&dn_state
    reset
    dc vhold -0.3 0.3 0.3
    let held = vhold#branch * 1e6
    let held_lo = held[0]
    let held_mid = held[1]
    let held_hi = held[2]
    set i_{$state}_lo = "$&held_lo"
    set i_{$state}_mid = "$&held_mid"
    set i_{$state}_hi = "$&held_hi"
    destroy all
  end
  let up_mid = $i_1_mid - $i_0_mid
  let dn_mid = $i_0_mid - $i_2_mid
  let up_lo = $i_1_lo - $i_0_lo
  let dn_lo = $i_0_lo - $i_2_lo
  let up_hi = $i_1_hi - $i_0_hi
  let dn_hi = $i_0_hi - $i_2_hi
  set up_mid_{$code} = "$&up_mid"
  set dn_mid_{$code} = "$&dn_mid"
  set up_lo_{$code} = "$&up_lo"
  set dn_lo_{$code} = "$&dn_lo"
  set up_hi_{$code} = "$&up_hi"
  set dn_hi_{$code} = "$&dn_hi"
end

let i_up_ua_c19 = $up_mid_19
let i_dn_ua_c19 = $dn_mid_19
let mismatch_pct = 200 * (i_up_ua_c19 - i_dn_ua_c19) / (i_up_ua_c19 + i_dn_ua_c19)
let mismatch_lo_pct = 200 * ($up_lo_19 - $dn_lo_19) / ($up_lo_19 + $dn_lo_19)
let mismatch_hi_pct = 200 * ($up_hi_19 - $dn_hi_19) / ($up_hi_19 + $dn_hi_19)
let i_up_lo_ua_c19 = $up_lo_19
let i_up_hi_ua_c19 = $up_hi_19
let i_dn_lo_ua_c19 = $dn_lo_19
let i_dn_hi_ua_c19 = $dn_hi_19
let i_c0_ua = $up_mid_0
let i_dn_c0_ua = $dn_mid_0
let i_c63_ua = $up_mid_63
let i_dn_c63_ua = $dn_mid_63
let i_c63_hi_ua = $up_hi_63
let i_dn_c63_lo_ua = $dn_lo_63
print i_up_ua_c19 i_dn_ua_c19 mismatch_pct mismatch_lo_pct mismatch_hi_pct
print i_up_lo_ua_c19 i_up_hi_ua_c19 i_dn_lo_ua_c19 i_dn_hi_ua_c19
print i_c0_ua i_dn_c0_ua i_c63_ua i_dn_c63_ua i_c63_hi_ua i_dn_c63_lo_ua
set up_c19 = "$&i_up_ua_c19"

* reference input and the disabled pump
alterparam b5 = 0
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 1
alterparam up_on = 1
alterparam dn_on = 0
reset
op
let ib_now = i(vmib) * 1e6
set ib_cp_s = "$&ib_now"
alterparam en_on = 0
reset
op
let held_now = i(vhold) * 1e6
set held_off_up = "$&held_now"
alterparam up_on = 0
reset
op
let ib_cp_ua = $ib_cp_s
let i_off_ua = $held_off_up - i(vhold) * 1e6
let gain_err_pct = 100 * ($up_c19 / (ib_cp_ua * 27 / 8 * 5 / 4) - 1)
print ib_cp_ua i_off_ua gain_err_pct
.endc

.end
