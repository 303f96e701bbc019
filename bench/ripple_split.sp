free-running ring at 1.0 GHz with the 10 MHz supply ripple split between the feed and the clock path
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band=3 code=764 ripple_feed=0 ripple_load=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

* supplies, a sine of 10 mV peak on either
* the feed supply carries the ring's pin, so its restorer and output drivers go with the feed
vdd vdd 0 dc {vdd} sin({vdd} {ripple_feed} 10meg 0 0 0)
vddl vddl 0 dc {vdd} sin({vdd} {ripple_load} 10meg 0 0 0)
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code through kit drivers
vc9 nc9 0 {vdd*(1-floor(code/512)+2*floor(code/1024))}
vc8 nc8 0 {vdd*(1-floor(code/256)+2*floor(code/512))}
vc7 nc7 0 {vdd*(1-floor(code/128)+2*floor(code/256))}
vc6 nc6 0 {vdd*(1-floor(code/64)+2*floor(code/128))}
vc5 nc5 0 {vdd*(1-floor(code/32)+2*floor(code/64))}
vc4 nc4 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vc3 nc3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vc2 nc2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vc1 nc1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vc0 nc0 0 {vdd*(1-code+2*floor(code/2))}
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
vb0 nb0 0 {vdd*(1-bit0)}
vb1 nb1 0 {vdd*(1-bit1)}
vb2 nb2 0 {vdd*(1-bit2)}
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

xring vdd 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
xdiv2 vddl 0 ck ckb en ck2 ck2b pll_div2
xdiv vddl 0 ck2 vddl 0 en fb pll_div
cfb fb 0 10f
xout vddl 0 ck ckb en clk_out pll_outbuf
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
save v(clk_out)

* band and code from the ripple bench's search at the typical corner
alterparam ripple_feed=0.01
reset
tran 5p 660n 0 5p
set wr_singlescale
set wr_vecnames
wrdata split_feed.txt v(clk_out)

alterparam ripple_feed=0
alterparam ripple_load=0.01
reset
tran 5p 660n 0 5p
wrdata split_load.txt v(clk_out)

alterparam ripple_load=0
reset
tran 5p 660n 0 5p
wrdata split_quiet.txt v(clk_out)
.endc
.end
