free-running ring through a band hop in both directions, as the logic hops in tracking
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* band and code before and after the hop, which falls at thop
.param band=3 code=991 bandto=4 codeto=296
.param thop=1 tfast=180n edge=30p
.func low(value, weight) {1 - floor(value/weight) + 2*floor(value/(2*weight))}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en fast ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* bias bypass for the hop's settling cycles
vf nf 0 pwl(0 {vdd} {thop} {vdd} {thop+edge} 0 {thop+tfast} 0 {thop+tfast+edge} {vdd})
xdf nf 0 0 vdd vdd fast sky130_fd_sc_hd__inv_1

* integral code through kit drivers
vc9 nc9 0 pwl(0 {vdd*low(code,512)} {thop} {vdd*low(code,512)} {thop+edge} {vdd*low(codeto,512)})
vc8 nc8 0 pwl(0 {vdd*low(code,256)} {thop} {vdd*low(code,256)} {thop+edge} {vdd*low(codeto,256)})
vc7 nc7 0 pwl(0 {vdd*low(code,128)} {thop} {vdd*low(code,128)} {thop+edge} {vdd*low(codeto,128)})
vc6 nc6 0 pwl(0 {vdd*low(code,64)} {thop} {vdd*low(code,64)} {thop+edge} {vdd*low(codeto,64)})
vc5 nc5 0 pwl(0 {vdd*low(code,32)} {thop} {vdd*low(code,32)} {thop+edge} {vdd*low(codeto,32)})
vc4 nc4 0 pwl(0 {vdd*low(code,16)} {thop} {vdd*low(code,16)} {thop+edge} {vdd*low(codeto,16)})
vc3 nc3 0 pwl(0 {vdd*low(code,8)} {thop} {vdd*low(code,8)} {thop+edge} {vdd*low(codeto,8)})
vc2 nc2 0 pwl(0 {vdd*low(code,4)} {thop} {vdd*low(code,4)} {thop+edge} {vdd*low(codeto,4)})
vc1 nc1 0 pwl(0 {vdd*low(code,2)} {thop} {vdd*low(code,2)} {thop+edge} {vdd*low(codeto,2)})
vc0 nc0 0 pwl(0 {vdd*low(code,1)} {thop} {vdd*low(code,1)} {thop+edge} {vdd*low(codeto,1)})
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

* band through kit drivers
vb2 nb2 0 pwl(0 {vdd*low(band,4)} {thop} {vdd*low(band,4)} {thop+edge} {vdd*low(bandto,4)})
vb1 nb1 0 pwl(0 {vdd*low(band,2)} {thop} {vdd*low(band,2)} {thop+edge} {vdd*low(bandto,2)})
vb0 nb0 0 pwl(0 {vdd*low(band,1)} {thop} {vdd*low(band,1)} {thop+edge} {vdd*low(bandto,1)})
xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1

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

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(fast) v(xring.vbpg) v(band2) v(band1) v(band0)
save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* boundary: the band whose code 991 runs nearest 1000 MHz, walking from band 2
* values pass between runs as variables, because each run's vectors stay in its own plot
alterparam code=991
alterparam codeto=991
set bnow = 2
set bprev = 2
set fprev = 0
set walk = 0
set chosen = -1
while $chosen < 0
  alterparam band=$bnow
  alterparam bandto=$bnow
  reset
  tran 20p 45n 0 20p
  meas tran tstart when v(ck)=0.9 rise=1 td=25n
  meas tran tstop when v(ck)=0.9 rise=11 td=25n
  let ftop = 10/(tstop-tstart)/1e6
  echo "f_b{$bnow}_991_mhz = $&ftop"
  if $walk = 0
    set walk = 1
    if ftop ge 1000
      set walk = -1
    end
  end
  if $walk > 0
    if ftop ge 1000
      set chosen = $bnow
      if $bnow > 2
        if 1000 - $fprev lt ftop - 1000
          set chosen = $bprev
        end
      end
    else
      if $bnow > 5
        set chosen = 6
      end
    end
  else
    if ftop lt 1000
      set chosen = $bnow
      if $bnow < 2
        if $fprev - 1000 lt 1000 - ftop
          set chosen = $bprev
        end
      end
    else
      if $bnow < 1
        set chosen = 0
      end
    end
  end
  set bprev = $bnow
  set fprev = $&ftop
  let bnext = $bnow + ($walk)
  set bnow = $&bnext
end
let above = $chosen + 1
set above = $&above
echo "hop_band_below = $chosen"

* settled destinations, each from its own run
alterparam band=$above
alterparam bandto=$above
alterparam code=296
alterparam codeto=296
reset
tran 20p 400n 0 20p
wrdata static_up.txt v(ck) v(band2) v(band1) v(band0) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
alterparam band=$chosen
alterparam bandto=$chosen
alterparam code=727
alterparam codeto=727
reset
tran 20p 400n 0 20p
wrdata static_down.txt v(ck) v(band2) v(band1) v(band0) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* hops on one reference edge at 300 ns, once the bias has settled from its operating point
alterparam thop=3e-7
alterparam band=$chosen
alterparam code=991
alterparam bandto=$above
alterparam codeto=296
reset
tran 20p 5.31u 0 20p
wrdata hop_up.txt v(ck) v(fast) v(xring.vbpg)
alterparam band=$above
alterparam code=32
alterparam bandto=$chosen
alterparam codeto=727
reset
tran 20p 5.31u 0 20p
wrdata hop_down.txt v(ck) v(fast) v(xring.vbpg)
.endc
.end
