bang-bang detector offset by bisection over the reference skew, driven and loaded as in the loop
.include ../spice/pll_bbpd.spice
.include ../spice/pll_pfd.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tight truncation control, since at the default the flip point moved 5 ps with the step size
.option trtol=1

.param f_ring = 1e9
.param t_en = 1n

vdd vdd 0 {vdd}

* ring clock through kit inverters
vck src 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/f_ring - 60p} {1/f_ring})
xck1 src 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_4
xck2 ckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4
cw_ck ck 0 8f
cw_ckb ckb 0 8f

* divider enable from the logic
ven enin 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 100p} 0)
xen enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vsel sel1 0 {vdd}

* feedback divider at N = 20
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
xdiv vdd 0 ck2 sel1 0 en fb pll_div
cw_ck2 ck2 0 4f
cw_ck2b ck2b 0 2f

* reference through 50 ohm and the loop's kit driver, edges set by alter
vrefs refs_in 0 pwl(0 0 1n 0)
rrefs refs_in refs 50
xref1 refs 0 0 vdd vdd ref_bar sky130_fd_sc_hd__inv_1
xref2 ref_bar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
cw_ref_bar ref_bar 0 1f

* both detectors
xpfd vdd 0 ref fb up upb dn dnb pll_pfd
xdut vdd 0 ref fb early pll_bbpd
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

* pump switch gates on the pfd outputs, estimated
cg_up up 0 10f
cg_upb upb 0 7f
cg_dn dn 0 5f
cg_dnb dnb 0 4f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* wire and logic pins
cw_ref ref 0 10f
cw_fb fb 0 10f
cw_early early 0 10f
cl_ref ref 0 1.8f
cl_fb fb 0 1.8f
cl_early early 0 1.8f

.control
set num_threads=1
op
let supply = v(vdd)
let threshold = supply / 2
set vs = "$&supply"
set vt = "$&threshold"

* feedback edges of the free-running divider, which every later run repeats, and the
* reference driver's delay, which centres the search on zero skew at the pins
let edge = 8n - 30p
set e0 = "$&edge"
let edge = 8n + 30p
set e1 = "$&edge"
alter @vrefs[pwl] = [ 0 0 $e0 0 $e1 $vs 12n $vs 12.06n 0 ]
tran 5p 45n 0 200p
meas tran fb_first when v(fb)=$vt rise=1
meas tran fb_second when v(fb)=$vt rise=2
meas tran ref_first when v(ref)=$vt rise=1
let fb_period_ns = (fb_second - fb_first) * 1e9
let ref_delay_ps = (ref_first - 8n) * 1e12
print fb_period_ns ref_delay_ps
let stop = fb_second + 2n
set t_stop = "$&stop"
set t_first = "$&fb_first"
set t_second = "$&fb_second"
let low = ref_delay_ps - 200
let high = ref_delay_ps + 200
set low = "$&low"
set high = "$&high"
destroy all

* the first reference edge leaves the opposite decision in the hold latch and the
* second is judged, so the search runs once from each side
foreach prior 1500 -1500
  set lo = $low
  set hi = $high
  * a bound that is never reached leaves an undefined name, which voids the run
  set pins_lo = unreached
  set pins_hi = unreached
  repeat 12
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    let edge = $t_first - $prior * 1p - 30p
    set e0 = "$&edge"
    let edge = edge + 60p
    set e1 = "$&edge"
    let edge = edge + 10n - 60p
    set e2 = "$&edge"
    let edge = edge + 60p
    set e3 = "$&edge"
    let edge = $t_second - $mid * 1p - 30p
    set e4 = "$&edge"
    let edge = edge + 60p
    set e5 = "$&edge"
    alter @vrefs[pwl] = [ 0 0 $e0 0 $e1 $vs $e2 $vs $e3 0 $e4 0 $e5 $vs ]
    tran 5p $t_stop 0 200p
    meas tran ref_edge when v(ref)=$vt rise=2
    meas tran fb_edge when v(fb)=$vt rise=2
    let pins = (fb_edge - ref_edge) * 1e12
    let decided = v(early)[length(v(early)) - 1]
    if decided > $vt
      set lo = "$mid"
      set pins_lo = "$&pins"
    else
      set hi = "$mid"
      set pins_hi = "$&pins"
    end
    destroy all
  end
  let flip = ($pins_lo + $pins_hi) / 2
  if $prior > 0
    set after_late = "$&flip"
  else
    set after_early = "$&flip"
  end
end

* positive offset: early is still called while fb lags by that much
let offset_ps = ($after_late + $after_early) / 2
let hysteresis_ps = $after_early - $after_late
print offset_ps hysteresis_ps
.endc

.end
