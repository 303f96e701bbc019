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

* first feedback edge of the free-running divider, which every later run repeats, and the
* reference driver's delay, which centres the search on zero skew at the pins; the second
* edge is taken as 20 ns later
let edge = 8n - 30p
set e0 = "$&edge"
let edge = 8n + 30p
set e1 = "$&edge"
alter @vrefs[pwl] = [ 0 0 $e0 0 $e1 $vs 12n $vs 12.06n 0 ]
tran 5p 9n 0 200p
meas tran fb_first when v(fb)=$vt rise=1
meas tran ref_first when v(ref)=$vt rise=1
let ref_delay_ps = (ref_first - 8n) * 1e12
print ref_delay_ps
let edge = fb_first + 20n
set t_second = "$&edge"
let edge = edge + 2n
set t_stop = "$&edge"
let edge = edge + 1n
set t_end = "$&edge"
set t_first = "$&fb_first"
set centre = "$&ref_delay_ps"
destroy all

* the first reference edge leaves the opposite decision in the hold latch and the
* second is judged, so the search runs once from each side; x is the judged edge's
* skew in ps from the centre
set start = -12.4
set step = 2
set delta = 0.25
set shown = 0
foreach prior 1500 -1500
  set have_lo = 0
  set have_hi = 0
  set settled = 0
  set pins_lo = unreached
  set pins_hi = unreached
  set last = 0
  set width_last = 1e3
  set width_before = 1e3
  set x = $start
  set n = 0
  repeat 20
    let n = $n + 1
    set n = "$&n"

    * edges go in as a vector because a string keeps only six digits; the corner at
    * t_stop puts a time point there, and the run goes on 1 ns past it
    let pwl = 0 * vector(16)
    let pwl[2] = $t_first - $prior * 1p - 30p
    let pwl[4] = pwl[2] + 60p
    let pwl[5] = $vs
    let pwl[6] = pwl[4] + 10n - 60p
    let pwl[7] = $vs
    let pwl[8] = pwl[6] + 60p
    let pwl[10] = $t_second - ($centre + $x) * 1p - 30p
    let pwl[12] = pwl[10] + 60p
    let pwl[13] = $vs
    let pwl[14] = $t_stop
    let pwl[15] = $vs
    alter @vrefs[pwl] = pwl
    tran 5p $t_end 0 200p
    meas tran ref_edge when v(ref)=$vt rise=2
    meas tran fb_edge when v(fb)=$vt rise=2
    meas tran decided find v(early) at=$t_stop
    let pins = (fb_edge - ref_edge) * 1e12
    if $shown = 0
      let fb_second = fb_edge
      let fb_period_ns = (fb_edge - $t_first) * 1e9
      print fb_second fb_period_ns
      set shown = 1
    end

    * distance from the balance point, from the time early settles high: negative for
    * an early call, up to one for a late call
    let z = 1
    let settled_high = v(early)[length(v(early)) - 1]
    if settled_high > $vt
      let lowest = vecmin(v(early))
      let flip = ref_edge
      if lowest < $vt
        meas tran flip when v(early)=$vt rise=last
      end
      if flip < ref_edge
        let flip = ref_edge
      end
      let z = 1 - exp(($t_stop - flip) / 800p)
    end
    if decided > $vt
      if z > -0.01
        let z = -0.01
      end
    else
      if z < 0.01
        let z = 0.01
      end
    end
    set z = "$&z"
    echo trial $prior $n x = $x pins = $&pins z = $z

    * bracket, illinois weighting
    if decided > $vt
      if $last = 1
        if $have_hi = 1
          let z_hi = $z_hi / 2
          set z_hi = "$&z_hi"
        end
      end
      set lo = $x
      set z_lo = $z
      set raw_lo = $z
      set pins_lo = "$&pins"
      set have_lo = 1
      set last = 1
    else
      if $last = 2
        if $have_lo = 1
          let z_lo = $z_lo / 2
          set z_lo = "$&z_lo"
        end
      end
      set hi = $x
      set z_hi = $z
      set raw_hi = $z
      set pins_hi = "$&pins"
      set have_hi = 1
      set last = 2
    end
    destroy all

    * next skew: outward until both calls are seen, then regula falsi straddling its
    * estimate until the bracket is 0.1 ps; a far estimate from one side alone is taken
    * nine tenths of the way, since the slope is only roughly known there
    set sure_lo = 0
    set sure_hi = 0
    if $have_lo = 1
      if $raw_lo > -3.5
        set sure_lo = 1
        let reach = (0 - $z_lo) * $delta
        let from_lo = $lo + reach + 0.047
        if reach > 0.3
          let from_lo = $lo + 0.9 * reach
        end
      end
    end
    if $have_hi = 1
      if $raw_hi < 0.9
        set sure_hi = 1
        let reach = $z_hi * $delta
        let from_hi = $hi - reach - 0.047
        if reach > 0.3
          let from_hi = $hi - 0.9 * reach
        end
      end
    end
    if $have_hi = 0
      let x = $lo + $step
      if $sure_lo = 1
        let x = from_lo
      end
      if x > $lo + $step
        let x = $lo + $step
      end
      let step = 2 * $step
      set step = "$&step"
    else
      if $have_lo = 0
        let x = $hi - $step
        if $sure_hi = 1
          let x = from_hi
        end
        if x < $hi - $step
          let x = $hi - $step
        end
        let step = 2 * $step
        set step = "$&step"
      else
        let width = $hi - $lo
        if width <= 0.1
          set settled = 1
          break
        end
        let x = ($lo + $hi) / 2
        if width <= 0.5 * $width_before
          if $sure_lo = 1
            let x = from_lo
          end
          if $sure_hi = 1
            let x = from_hi
          end
          if $sure_lo = 1
            if $sure_hi = 1
              let x = $hi - $z_hi * width / ($z_hi - $z_lo)
              if $last = 1
                let x = x + 0.047
              else
                let x = x - 0.047
              end
            end
          end
          let sure = $sure_lo + $sure_hi
          if sure > 0
            if x - $lo < 0.095
              if $hi - x > 0.1
                let x = $lo + 0.095
              end
            end
            if $hi - x < 0.095
              if x - $lo > 0.1
                let x = $hi - 0.095
              end
            end
          end
          if x <= $lo
            let x = ($lo + $hi) / 2
          end
          if x >= $hi
            let x = ($lo + $hi) / 2
          end
        end
        set width_before = $width_last
        set width_last = "$&width"
      end
    end
    set x = "$&x"
    if abs($x) > 200
      break
    end
  end

  * an unsettled search or a bound past 200 ps leaves an undefined name, which voids the run
  if $settled = 0
    set pins_lo = unreached
  end
  let flip = ($pins_lo + $pins_hi) / 2
  if $prior > 0
    set after_late = "$&flip"

    * the other search starts at the least hysteresis seen and takes this slope
    let start = ($lo + $hi) / 2 + 1.3
    set start = "$&start"
    set step = 0.5
    let delta = 0.25
    if $raw_hi < 0.9
      let delta = ($hi - $lo) / ($raw_hi - $raw_lo)
    end
    if delta < 0.12
      let delta = 0.12
    end
    if delta > 0.6
      let delta = 0.6
    end
    set delta = "$&delta"
  else
    set after_early = "$&flip"
  end
  destroy all
end

* positive offset: early is still called while fb lags by that much
let offset_ps = ($after_late + $after_early) / 2
let hysteresis_ps = $after_early - $after_late
print offset_ps hysteresis_ps
.endc

.end
