oscillator range over bands and integral codes
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice


vdd vdd 0 {vdd}
vsense vdd vddring 0
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code through kit drivers, bits 6 and 5 on a source of their own for codes 96 and 927
vcode ncode 0 {vdd}
vcode65 ncode65 0 {vdd}
xd9 ncode 0 0 vdd vdd c9 sky130_fd_sc_hd__inv_1
xd8 ncode 0 0 vdd vdd c8 sky130_fd_sc_hd__inv_1
xd7 ncode 0 0 vdd vdd c7 sky130_fd_sc_hd__inv_1
xd6 ncode65 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
xd5 ncode65 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_1
xd4 ncode 0 0 vdd vdd c4 sky130_fd_sc_hd__inv_1
xd3 ncode 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
xd2 ncode 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
xd1 ncode 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xd0 ncode 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xdcode vdd 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdac vdd 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ibdac vbpc iin pll_dac

* proportional path at rest
xvi vdd 0 vref vref ibvi vbpc iin pll_vi

* band code
vb0 nb0 0 {vdd}
vb1 nb1 0 {vdd}
vb2 nb2 0 {vdd}
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

xring vddring 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
xdiv vdd 0 ck2 vdd 0 en fb pll_div
cfb fb 0 10f
xout vdd 0 ck ckb en clkout pll_outbuf
cload clkout 0 0.5p
cwiin iin 0 15f
cwck ck 0 8f
cwckb ckb 0 8f
cwck2 ck2 0 4f

.ic v(xring.ring1)=0

* sparse rather than klu: with klu the operating point under this initial condition failed every
* stepping method at ff_cold with the drawn bias, and a start without it puts IIN far from its running level
.option sparse

.control
set num_threads=1
set flo = ( )
set fhi = ( )
let supply = @vdd[dc]

* band sweep at both ends of the integral code
* the lines are set by alter, since alterparam needs a reset that reloads the kit for each run
* ten periods from the first rise after the ring has settled give the frequency, an even count because the
* divide-by-two load makes alternate periods differ by 0.2 %
* a ring settles more slowly the faster it runs, so a point is read from 5 ns where its bound runs below
* 900 MHz, from 7.5 ns below 1.1 GHz and from 10 ns above
* rises are counted from one bound period before that, because ngspice extrapolates a crossing that falls
* between the first two points after td
* the bound is a slower point measured before: band 0 at code 0 allows for 3 ns, code 0 takes the band below,
* and code 1023 takes the band above at code 0, which the band overlap keeps slower, or band 6 for band 7
* a run ends eleven bound periods after the settling time, so a ring slower than its bound fails its measure
* the lists are composed with a leading zero, since compose makes a scalar of a single value
foreach k 0 1
  let level = supply * (1 - $k)
  alter vcode dc = $&level
  alter vcode65 dc = $&level
  if $k = 0
    set tag = lo
  else
    set tag = hi
  end
  foreach b 0 1 2 3 4 5 6 7
    let rest = $b
    foreach bit 0 1 2
      let level = supply * (1 - (rest - 2 * floor(rest / 2)))
      alter vb{$bit} dc = $&level
      let rest = floor(rest / 2)
    end
    if $k = 0
      if $b = 0
        let bound = 3e-9
      else
        compose vlo values 0 $flo
        let bound = 1e-6 / vlo[$b]
      end
    else
      if $b = 7
        compose vhi values 0 $fhi
        let bound = 1e-6 / vhi[7]
      else
        compose vlo values 0 $flo
        let bound = 1e-6 / vlo[$b + 2]
      end
    end
    let settle = 10e-9
    if bound > 1 / 1.1e9
      let settle = 7.5e-9
    end
    if bound > 1 / 0.9e9
      let settle = 5e-9
    end
    let early = settle - bound
    let tend = settle + 11 * bound
    set settle = "$&settle"
    set early = "$&early"
    tran 20p $&tend
    meas tran tfirst when v(ck)=0.9 rise=1 td=$early
    let first = 1
    if tfirst < $settle
      let first = 2
    end
    let last = first + 10
    meas tran tstart when v(ck)=0.9 rise=$&first td=$early
    meas tran tstop when v(ck)=0.9 rise=$&last td=$early
    let fmhz = 10/(tstop-tstart)/1e6
    echo "f_b{$b}_{$tag}_mhz = $&fmhz"
    if $k = 0
      set flo = ( $flo $&fmhz )
    else
      set fhi = ( $fhi $&fmhz )
    end
  end
end

* top point, band 7 and code 1023, over its measured periods
meas tran viinmax avg v(iin) from=$&tstart to=$&tstop
meas tran vnbase avg v(xring.nbase) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
let vsrc = vsupply - vnbase
let vcas = vnbase - viinmax
echo "v_iin_max = $&viinmax"
echo "vsd_base_source = $&vsrc"
echo "vsd_base_cascode = $&vcas"

* ends of the trim's preset range, band 0 at code 96 and band 7 at code 927, read as the sweep's points
* each is bounded by its own band at code 0
foreach p 0 1
  let level = supply * (1 - $p)
  alter vcode dc = $&level
  foreach bit 0 1 2
    alter vb{$bit} dc = $&level
  end
  let level = supply * $p
  alter vcode65 dc = $&level
  compose vlo values 0 $flo
  let bound = 1e-6 / vlo[1 + 7 * $p]
  let settle = 10e-9
  if bound > 1 / 1.1e9
    let settle = 7.5e-9
  end
  if bound > 1 / 0.9e9
    let settle = 5e-9
  end
  let early = settle - bound
  let tend = settle + 11 * bound
  set settle = "$&settle"
  set early = "$&early"
  tran 20p $&tend
  meas tran tfirst when v(ck)=0.9 rise=1 td=$early
  let first = 1
  if tfirst < $settle
    let first = 2
  end
  let last = first + 10
  meas tran tstart when v(ck)=0.9 rise=$&first td=$early
  meas tran tstop when v(ck)=0.9 rise=$&last td=$early
  let fmhz = 10/(tstop-tstart)/1e6
  if $p = 0
    echo "f_low_preset_mhz = $&fmhz"
  else
    echo "f_high_preset_mhz = $&fmhz"
  end
end

* range and overlap
compose vlo values $flo
compose vhi values $fhi
let overlap = (vhi[0,6] - vlo[1,7]) / (vhi[1,7] - vlo[1,7]) * 100
let overlapmin = vecmin(overlap)
let flow = vlo[0]
let fhigh = vhi[7]
let kdac = (vhi[4] - vlo[4]) / 1023 * 1000
let kdac7 = (vhi[7] - vlo[7]) / 1023 * 1000
echo "f_low_mhz = $&flow"
echo "f_high_mhz = $&fhigh"
echo "overlap_pct = $&overlapmin"
echo "k_dac_b4_khz = $&kdac"
echo "k_dac_b7_khz = $&kdac7"
.endc
.end
