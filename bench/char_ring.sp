ring at mid-code: its gain from the proportional input, the divider's delay and the feed's pole in each band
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
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code through kit drivers
vn9 n9 0 0
vn8 n8 0 {vdd}
vn7 n7 0 {vdd}
vn6 n6 0 {vdd}
vn5 n5 0 {vdd}
vn4 n4 0 {vdd}
vn3 n3 0 {vdd}
vn2 n2 0 {vdd}
vn1 n1 0 {vdd}
vn0 n0 0 {vdd}
xd9 n9 0 0 vdd vdd code9 sky130_fd_sc_hd__inv_1
xd8 n8 0 0 vdd vdd code8 sky130_fd_sc_hd__inv_1
xd7 n7 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_1
xd6 n6 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_1
xd5 n5 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_1
xd4 n4 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1
xd3 n3 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
xd2 n2 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
xd1 n1 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
xd0 n0 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1
xdcode vdd 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdac vdd 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ibdac vbpc iin pll_dac

* proportional input, dv above VREF
vprop vprop vref 0
xvi vdd 0 vprop vref ibvi vbpc iin pll_vi

* band code
vnb0 nb0 0 {vdd}
vnb1 nb1 0 {vdd}
vnb2 nb2 0 {vdd}
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

xring vdd 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
xdiv vdd 0 ck2 vdd 0 en fb pll_div
cfb fb 0 25f
xout vdd 0 ck ckb en clkout pll_outbuf
cload clkout 0 0.5p
cwiin iin 0 15f
iinject 0 iin dc 0 ac 1
cwck ck 0 8f
cwckb ckb 0 8f
cwck2 ck2 0 4f

.ic v(xring.ring1)=0

.control
set num_threads=1
let supply = @vdd[dc]

* the lines are set by alter, since alterparam needs a reset that reloads the kit for each run

* supply impedance of the feed in each band at mid-code, ring at its operating point
* these operating points skip the plain Newton attempt, which fails at the ring's balance point and then sent
* some of them on to true gmin stepping at ff_cold, at about 20 s each
option noopiter
foreach band 0 1 2 3 4 5 6 7
  let rest = $band
  foreach k 0 1 2
    let level = supply * (1 - (rest - 2 * floor(rest / 2)))
    alter vnb{$k} dc = $&level
    let rest = floor(rest / 2)
  end
  ac dec 20 1e5 1e11
  let zfeed = mag(v(iin))
  let zlow = zfeed[0]
  let zcut = zlow / sqrt(2)
  meas ac pole when zfeed=$&zcut fall=1
  echo "supply_pole_b{$band}_hz = $&pole"
  destroy all
end

* band 4 at mid-code, and its gain from VPROP
* the ring settles within 10 ns of its start, so eight periods from the second rise after that give its
* frequency, as in the oscillator bench
* the first run allows for a period of 1.25 ns and the others for 5 % more than the first run's
option noopiter=0
alter vnb0 dc = $&supply
alter vnb1 dc = $&supply
alter vnb2 dc = 0
set period = 1.25e-9
foreach step 0 1 2
  if $step = 1
    alter vprop dc = 0.03
  end
  if $step = 2
    alter vprop dc = -0.03
  end
  let tend = 10e-9 + 11 * $period
  tran 20p $&tend
  meas tran tstart when v(ck)=0.9 rise=2 td=10n
  meas tran tstop when v(ck)=0.9 rise=10 td=10n
  let fhz = 8 / (tstop - tstart)
  echo "f_dv{$step}_hz = $&fhz"
  if $step = 0
    meas tran tfb when v(fb)=0.9 rise=1 td=10n
    meas tran tck when v(ck)=0.9 rise=1 td=$&tfb
    let divider_delay_s = tfb - (tck - (tstop - tstart) / 8)
    print divider_delay_s
    let slower = 1.05 * (tstop - tstart) / 8
    set period = "$&slower"
  end
  destroy all
end
.endc
.end
