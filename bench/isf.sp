ring impulse sensitivity by charge kicks on ring1 or IIN
.include dac_code.inc
.param band=4 code=512 qkick=2f qsupply=0 kick_width=10p kick_start=30n kick_spacing=7.618n kicks=32 maxstep=5p
.param tstop={kick_start+kicks*kick_spacing+2n}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code through kit drivers
vc9 nc9 0 {vdd*(1-(floor(code/512)-2*floor(code/1024)))}
vc8 nc8 0 {vdd*(1-(floor(code/256)-2*floor(code/512)))}
vc7 nc7 0 {vdd*(1-(floor(code/128)-2*floor(code/256)))}
vc6 nc6 0 {vdd*(1-(floor(code/64)-2*floor(code/128)))}
vc5 nc5 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
vc4 nc4 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vc3 nc3 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vc2 nc2 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vc1 nc1 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vc0 nc0 0 {vdd*(1-(code-2*floor(code/2)))}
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
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
cck2 ck2 0 6f $ the divider's clock input and wire
cck2b ck2b 0 2f
xout vdd 0 ck ckb en clkout pll_outbuf
cload clkout 0 0.5p
cwiin iin 0 15f
cwck ck 0 8f
cwckb ckb 0 8f

* kicks
* a triangle of kick_width carrying qkick every kick_spacing, 7.618 periods at
* 1 GHz, so the kicks fall at spread phases. a kick on a node that is high
* also charges IIN, which takes about 5 ns to settle.
* the pulse width is 1 fs because ngspice reads a zero width as tstop
ikick 0 xring.ring1 pulse(0 {2*qkick/kick_width} {kick_start} {kick_width/2} {kick_width/2} 1f {kick_spacing})
ikicksupply 0 iin pulse(0 {2*qsupply/kick_width} {kick_start} {kick_width/2} {kick_width/2} 1f {kick_spacing})

.ic v(xring.ring1)=0
.option bypass=0
.tran 1p {tstop} 0 {maxstep}
.save v(ck) v(xring.ring1) v(xring.ring2) v(xring.ring3) v(iin) v(xout.ng) v(xout.n1) v(xout.n2) v(clkout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata isf_waves.txt v(ck) v(xring.ring1) v(xring.ring2) v(xring.ring3) v(iin) v(xout.ng) v(xout.n1) v(xout.n2) v(clkout)
.endc
.end
