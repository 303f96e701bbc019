free-running ring at 1.0 GHz with 20 mV peak-to-peak at 10 MHz on VDD
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice


* supply, a sine of 10 mV peak on the dc level
vdd vdd 0 dc {vdd} sin({vdd} 0 10meg 0 0 0)
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code through kit drivers
vc9 nc9 0 {vdd}
vc8 nc8 0 {vdd}
vc7 nc7 0 {vdd}
vc6 nc6 0 {vdd}
vc5 nc5 0 {vdd}
vc4 nc4 0 {vdd}
vc3 nc3 0 {vdd}
vc2 nc2 0 {vdd}
vc1 nc1 0 {vdd}
vc0 nc0 0 {vdd}
xd9 nc9 0 0 vdd vdd c9 sky130_fd_sc_hd__inv_1
xd8 nc8 0 0 vdd vdd c8 sky130_fd_sc_hd__inv_1
xd7 nc7 0 0 vdd vdd c7 sky130_fd_sc_hd__inv_1
xd6 nc6 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
xd5 nc5 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_1
xd4 nc4 0 0 vdd vdd c4 sky130_fd_sc_hd__inv_1
xd3 nc3 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
xd2 nc2 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
xd1 nc1 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xd0 nc0 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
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

xring vdd 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
xdiv vdd 0 ck2 vdd 0 en fb pll_div
cfb fb 0 10f
xout vdd 0 ck ckb en clk_out pll_outbuf
cload clk_out 0 0.5p
* wires between the blocks, as in the top level
cwiin iin 0 15f
cwvbp vbp 0 30f
cwvbpc vbpc 0 30f
cwibdac ibdac 0 20f
cwibvi ibvi 0 20f
cwibcp ibcp 0 20f
cwvbn vbn 0 5f
cwvbnc vbnc 0 5f
cwvref vref 0 15f
cwck ck 0 8f
cwckb ckb 0 8f
cwck2 ck2 0 4f

.ic v(xring.ring1)=0

.control
set num_threads=1
save v(ck) v(clk_out) v(iin) v(vdd) i(vdd)
let supply = @vdd[dc]

* the lines are set by alter, since alterparam needs a reset that reloads the kit for each run,
* and the ring settles within 10 ns of its start, so ten periods after that give its frequency
* a search run ends at 25 ns, which holds those ten periods down to 740 MHz

* band: the first whose mid code runs at 1.0 GHz or faster, or the one below if that is nearer
* values pass between runs as variables, because each run's vectors stay in its own plot
* the bands rise in frequency, so a walk from band 3, where the ring crosses 1.0 GHz at every
* corner, meets that band and the one below it in two runs
alter vc9 dc = 0
set lo = -1
set hi = 8
set flo = 0
set fhi = 0
set b = 3
while $hi - $lo gt 1
  let rest = $b
  foreach bit 0 1 2
    let level = supply * (1 - (rest - 2 * floor(rest / 2)))
    alter vb{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  tran 20p 25n
  meas tran tstart when v(ck)=0.9 rise=1 td=10n
  meas tran tstop when v(ck)=0.9 rise=11 td=10n
  let fmid = 10/(tstop-tstart)/1e6
  echo "f_b{$b}_mid_mhz = $&fmid"
  if fmid ge 1000
    set hi = $b
    set fhi = $&fmid
    let next = $b - 1
  else
    set lo = $b
    set flo = $&fmid
    let next = $b + 1
  end
  set b = $&next
end
set chosen = $hi
set fchosen = $fhi
if $hi eq 8
  set chosen = 7
  set fchosen = $flo
end
if $hi gt 0
  if $hi lt 8
    if 1000 - $flo lt $fhi - 1000
      set chosen = $lo
      set fchosen = $flo
    end
  end
end
echo "band_chosen = $chosen"

* code: linear through the chosen band's mid code, from the band walk, and code 768
* the rippled run's operating point depends on the state that the run before it left, and one
* found from scratch put the ring 2.7 MHz lower and the figure 0.56 ps higher at ff_cold, so the
* code run stays at code 768
let rest = $chosen
foreach bit 0 1 2
  let level = supply * (1 - (rest - 2 * floor(rest / 2)))
  alter vb{$bit} dc = $&level
  let rest = floor(rest / 2)
end
alter vc8 dc = 0
tran 20p 25n
meas tran tstart when v(ck)=0.9 rise=1 td=10n
meas tran tstop when v(ck)=0.9 rise=11 td=10n
let fcode = 10/(tstop-tstart)/1e6
let codefit = floor(512 + (1000 - $fchosen)/(fcode - $fchosen)*256 + 0.5)
if codefit lt 0
  let codefit = 0
end
if codefit gt 1023
  let codefit = 1023
end
set code = $&codefit
echo "code_chosen = $code"
let rest = codefit
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = supply * (1 - (rest - 2 * floor(rest / 2)))
  alter vc{$bit} dc = $&level
  let rest = floor(rest / 2)
end

* rippled run at 71 steps a cycle, settling first
* each edge's error follows the phase of the step grid against the ring, so the figure moves from
* its value at 100 steps a cycle by under 0.2 ps here and by 0.65 ps at 50 steps a cycle
* the sine starts with the run and the gate filter's own transient lies in the window, so the
* figure also moves by up to 1.2 ps if the window starts earlier or spans one ripple period
alter @vdd[sin] = [ $&supply 0.01 10meg 0 0 0 ]
tran 14p 255n 0 14p
meas tran viin avg v(iin) from=50n to=250n
let supply_power = -v(vdd)*i(vdd)
meas tran psupply avg supply_power from=50n to=250n
let power = psupply*1e3
echo "v_iin_v = $&viin"
echo "power_mw = $&power"
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(clk_out)
.endc
.end
