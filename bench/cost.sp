cost of a time step: ring and dividers at 50 steps a cycle
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice

vdd vdd 0 {vdd}
xbias vdd 0 vdd 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvi ibvi ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integral and proportional currents at rest, from unit cells
xinj injx vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17
xinjc iin vbpc injx vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17

xring vdd 0 vdd 0 0 iin vbp vbpc ck ckb pll_ring
xdiv2 vdd 0 ck ckb vdd ck2 ck2b pll_div2
xdiv vdd 0 ck2 vdd 0 vdd fb pll_div
cfb fb 0 10f
cwiin iin 0 15f
cwck ck 0 8f
cwckb ckb 0 8f
cwck2 ck2 0 4f

.ic v(xring.ring1)=0 v(xdiv.p1)={vdd} v(xdiv.p2)=0 v(xdiv.p3)={vdd} v(xdiv.p4)={vdd} v(xdiv.p5)=0
.tran 20p 200n 0 20p
.control
set num_threads=1
run
meas tran t_first when v(ck)=0.9 rise=20
meas tran t_last when v(ck)=0.9 rise=120
let f_ring = 100/(t_last-t_first)/1e6
echo "f_ring_mhz = $&f_ring"
rusage all
.endc
.end
