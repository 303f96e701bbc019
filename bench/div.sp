feedback divider chain at 1.1 times the ring's highest frequency, divide-by-2 into divide-by-8, 9 and 10
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the first run measures the ring alone, the second runs the dividers alone
.param ring_on = 1
.param clock_on = 0
.param f_in = 1.45e9
.param t_en = 2n

* ring at its highest point: band 7, code 1023, the v-to-i at its output limit
vring vring 0 {vdd*ring_on}
vsense vring vddring 0
ven_ring en_ring 0 {vdd*ring_on}
xbias vring 0 en_ring 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vring vring sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

vcode ncode 0 0
xd9 ncode 0 0 vring vring c9 sky130_fd_sc_hd__inv_1
xd8 ncode 0 0 vring vring c8 sky130_fd_sc_hd__inv_1
xd7 ncode 0 0 vring vring c7 sky130_fd_sc_hd__inv_1
xd6 ncode 0 0 vring vring c6 sky130_fd_sc_hd__inv_1
xd5 ncode 0 0 vring vring c5 sky130_fd_sc_hd__inv_1
xd4 ncode 0 0 vring vring c4 sky130_fd_sc_hd__inv_1
xd3 ncode 0 0 vring vring c3 sky130_fd_sc_hd__inv_1
xd2 ncode 0 0 vring vring c2 sky130_fd_sc_hd__inv_1
xd1 ncode 0 0 vring vring c1 sky130_fd_sc_hd__inv_1
xd0 ncode 0 0 vring vring c0 sky130_fd_sc_hd__inv_1
xdcode vring 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdac vring 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ibdac vbpc iin pll_dac

* proportional path driven to its limit
vprop vprop 0 {vdd*ring_on/2 + 0.5*ring_on}
xvi vring 0 vprop vref ibvi vbpc iin_vi pll_vi
vmvi iin_vi iin 0

vband nband 0 0
xdb0 nband 0 0 vring vring band0 sky130_fd_sc_hd__inv_1
xdb1 nband 0 0 vring vring band1 sky130_fd_sc_hd__inv_1
xdb2 nband 0 0 vring vring band2 sky130_fd_sc_hd__inv_1

xring vddring 0 band2 band1 band0 iin vbp vbpc ring_ck ring_ckb pll_ring

* the ring's own loads, as in the loop
xldiv2 vring 0 ring_ck ring_ckb en_ring ring_ck2 ring_ck2b pll_div2
xldiv vring 0 ring_ck2 vring 0 en_ring ring_fb pll_div
cw_ring_fb ring_fb 0 10f
xlout vring 0 ring_ck ring_ckb en_ring clkout pll_outbuf
cload clkout 0 0.5p
cw_iin iin 0 15f
cw_ring_ck ring_ck 0 8f
cw_ring_ckb ring_ckb 0 8f
cw_ring_ck2 ring_ck2 0 4f
cw_ring_ck2b ring_ck2b 0 2f

.ic v(xring.ring1)=0

* sparse rather than klu: with klu the operating point under this initial condition failed every
* stepping method at ff_cold with the drawn bias, and a start without it puts IIN far from its running level
.option sparse

* divider supplies, drivers apart from each chain
vdrv vdrv 0 {vdd}
vd8 vd8 0 {vdd}
vd9 vd9 0 {vdd}
vd10 vd10 0 {vdd}

* test clock, complementary through kit inverters
vsrc src 0 pulse(0 {vdd*clock_on} {0.25/f_in} 60p 60p {0.5/f_in - 60p} {1/f_in})
xck1 src 0 0 vdrv vdrv ckb sky130_fd_sc_hd__inv_4
xck2 ckb 0 0 vdrv vdrv ck sky130_fd_sc_hd__inv_4
cw_ck ck 0 8f
cw_ckb ckb 0 8f

* enable from the logic, released after the clock runs
ven enin 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
xen1 enin 0 0 vdrv vdrv enb sky130_fd_sc_hd__inv_2
xen2 enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2

* one chain per ratio, select pins tied
xh8 vd8 0 ck ckb en ck8 ckb8 pll_div2
xd8 vd8 0 ck8 0 0 en fb8 pll_div
xh9 vd9 0 ck ckb en ck9 ckb9 pll_div2
xd9 vd9 0 ck9 0 vd9 en fb9 pll_div
xh10 vd10 0 ck ckb en ck10 ckb10 pll_div2
xd10 vd10 0 ck10 vd10 0 en fb10 pll_div
cw_ck8 ck8 0 4f
cw_ck9 ck9 0 4f
cw_ck10 ck10 0 4f

* feedback load: pfd and bang-bang detector inputs as two kit inverters, plus the route
xl8a fb8 0 0 vdrv vdrv l8a sky130_fd_sc_hd__inv_2
xl8b fb8 0 0 vdrv vdrv l8b sky130_fd_sc_hd__inv_2
xl9a fb9 0 0 vdrv vdrv l9a sky130_fd_sc_hd__inv_2
xl9b fb9 0 0 vdrv vdrv l9b sky130_fd_sc_hd__inv_2
xl10a fb10 0 0 vdrv vdrv l10a sky130_fd_sc_hd__inv_2
xl10b fb10 0 0 vdrv vdrv l10b sky130_fd_sc_hd__inv_2
cr8 fb8 0 10f
cr9 fb9 0 10f
cr10 fb10 0 10f

.csparam v_supply = {vdd}

.control
set num_threads=1
set vs = "$&v_supply"
let half = v_supply / 2
set vt = "$&half"

* highest ring frequency at this corner
* read from 20 ns, within 0.3 MHz of the reading from 30 ns at ss_hot, the slowest corner
* to settle, and the run leaves room for a ring down to 1.05 GHz
tran 20p 40n
meas tran tstart when v(ring_ck)=$vt rise=1 td=20n
meas tran tstop when v(ring_ck)=$vt rise=21 td=20n
meas tran i_vi avg i(vmvi) from=$&tstart to=$&tstop
meas tran v_iin avg v(iin) from=$&tstart to=$&tstop
let f_ring_max_mhz = 20/(tstop - tstart)/1e6
let f_test_mhz = 1.1*f_ring_max_mhz
let i_vi_ua = i_vi*1e6
set f_test = "$&f_test_mhz"
print f_ring_max_mhz f_test_mhz i_vi_ua v_iin
destroy all

* dividers at 1.1 times that, from the first period after enable
alterparam ring_on = 0
alterparam clock_on = 1
let f_in = $f_test*1e6
set f_hz = "$&f_in"
alterparam f_in = $f_hz
reset

* the last edge read, the eighth rise of fb10, comes about 142 input periods after the release
let t_stop = 2n + 148/f_in
let t_step = 0.2/f_in
* at 25 steps an input cycle against 50 the edges read move by under 2.5 ps and the ratios by under
* 6e-6 (tt and ff_cold), and the count is the same
let t_max = 1/(25*f_in)
tran $&t_step $&t_stop 0 $&t_max

* rising edges of each feedback output, a missing edge stays at zero
let count_errors = 0
foreach n 8 9 10
  let edge = vector(8)*0
  let k = 1
  while k le 8
    let tr = 0
    meas tran tr when v(fb$n)=$vt rise=$&k
    let edge[k-1] = tr
    let k = k + 1
  end
  let ideal = 2*$n/f_in
  let k = 0
  while k lt 7
    if abs(edge[k+1] - edge[k] - ideal) gt 1e-3*ideal
      let count_errors = count_errors + 1
    end
    let k = k + 1
  end
  let ratio_$n = (edge[7] - edge[1])*f_in/6
  print ratio_$n
  if $n eq 10
    let t_from = edge[1]
    let t_to = edge[7]
  end
end
print count_errors

* feedback held low before the release
meas tran fb_disabled_v max v(fb10) from=0.5n to=2n

* supply of the N = 20 chain over whole output periods
meas tran i_div avg i(vd10) from=$&t_from to=$&t_to
let div_power_mw = -i_div*$vs*1e3
print div_power_mw
.endc

.end
