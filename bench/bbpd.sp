bang-bang detector offset by bisection over the feedback skew
.include ../spice/pll_bbpd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tight truncation control, since at the default the flip point moved 5 ps with the step size
.option trtol=1

vdd vdd 0 {vdd}

* drivers, feedback edges set by alter
vrefs refs 0 pulse({vdd} 0 2n 50p 50p 9.95n 20n)
vfbs fbs 0 pwl(0 {vdd} 1n {vdd})
xdrvref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xdrvfb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xdut vdd 0 ref fb early pll_bbpd

* logic input
xload early 0 0 vdd vdd early_n sky130_fd_sc_hd__inv_1

cw_ref ref 0 5f
cw_fb fb 0 5f
cw_early early 0 5f
cw_early_n early_n 0 1f

.control
set num_threads=1
op
let supply = v(vdd)
let threshold = supply / 2
set vs = "$&supply"
set vt = "$&threshold"

* the first reference edge leaves the opposite decision in the hold latch and the
* second is judged, so the search runs once from each side
foreach prior 1500 -1500
  set lo = -300
  set hi = 300
  repeat 13
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    let edge = 2n + $prior * 1p
    set e0 = "$&edge"
    let edge = edge + 50p
    set e1 = "$&edge"
    let edge = edge + 10n
    set e3 = "$&edge"
    let edge = edge - 50p
    set e2 = "$&edge"
    let edge = 22n + $mid * 1p
    set e4 = "$&edge"
    let edge = edge + 50p
    set e5 = "$&edge"
    alter @vfbs[pwl] = [ 0 $vs $e0 $vs $e1 0 $e2 0 $e3 $vs $e4 $vs $e5 0 ]
    tran 5p 24n 0 200p
    let decided = v(early)[length(v(early)) - 1]
    if decided > $vt
      set lo = "$mid"
    else
      set hi = "$mid"
    end
    destroy all
  end
  let flip = ($lo + $hi) / 2
  if $prior > 0
    set after_late = "$&flip"
  else
    set after_early = "$&flip"
  end
end

* skew at the pins, 1 ps before the flip after a late decision
let lead = $after_late - 1
let edge = 22n + lead * 1p
set e4 = "$&edge"
let edge = edge + 50p
set e5 = "$&edge"
alter @vfbs[pwl] = [ 0 $vs 3.5n $vs 3.55n 0 13.5n 0 13.55n $vs $e4 $vs $e5 0 ]
tran 5p 24n 0 200p
meas tran ref_edge_s when v(ref)=$vt rise=2
meas tran fb_edge_s when v(fb)=$vt rise=2
meas tran early_edge_s when v(early)=$vt rise=1
let pins = (fb_edge_s - ref_edge_s) * 1e12 + 1 - lead
* positive offset: early is still called while fb lags by that much
let offset_ps = pins + ($after_late + $after_early) / 2
let hysteresis_ps = $after_early - $after_late
let resolve_ps = (early_edge_s - ref_edge_s) * 1e12
print offset_ps hysteresis_ps resolve_ps
.endc

.end
