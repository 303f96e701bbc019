pll_vi transfer and output pole
.include ../spice/pll_vi.spice

vdd vdd 0 {vdd}

* reference current from a poly resistor, about 10 uA at tt
xrref vdd nref 0 sky130_fd_pr__res_high_po w=0.35 l=94
xmnref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnib ibm nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmib ib ibm 0
xmnib2 ib2 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump reference and control voltage
vref vref 0 {vdd/2}
vprop vprop 0 dc {vdd/2} ac 1

* VBPC is not used inside the block, so it is only tied off
vbpc vbpc 0 {vdd/4}
xdut vdd 0 vprop vref ib vbpc iout pll_vi

* ring supply held by a meter source at 1.0 V
vout iout 0 dc 1.0

* second copy into the ring supply's resistance, about 1 kohm, for the pole
xdut2 vdd 0 vprop vref ib2 vbpc iout2 pll_vi
rring iout2 vring 1k
vring vring 0 {vdd/2}

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let ib_ua = i(vmib)*1e6
set ibref = "$&ib_ua"
let vsd_out = v(vdd) - v(xdut.src)
print ib_ua vsd_out

let vmid = v(vdd)/2
let vlow = vmid - 0.5
let vhigh = vmid + 0.5
let vplus = vmid + 0.05
set vmid = "$&vmid"
set vplus = "$&vplus"
dc vprop $&vlow $&vhigh 2m
let iout_ua = i(vout)*1e6
let gm_curve = deriv(iout_ua)/1000
meas dc i0_ua find iout_ua at=$vmid
meas dc gm_ma_v find gm_curve at=$vmid
meas dc imax_ua max iout_ua
meas dc imin_ua min iout_ua
meas dc gm_50m_ma_v find gm_curve at=$vplus
let i0_per_ib = i0_ua/$ibref
print i0_ua i0_per_ib gm_ma_v imax_ua imin_ua

* output at the ends of the ring supply range
alter vprop dc = $vmid
alter vout dc = 0.8
op
let i08 = i(vout)*1e6
set ilow = "$&i08"
alter vout dc = 1.25
op
let i0_0v8_ua = $ilow
let i0_1v25_ua = i(vout)*1e6
print i0_0v8_ua i0_1v25_ua
alter vout dc = 1.0

* output pole at the centre and 0.1 V below it
ac dec 40 1e5 1e10
let gain = vdb(iout2)
meas ac gain_low find gain at=1e5
let gain_norm = gain - gain_low
meas ac pole_hz when gain_norm=-3
let pole_mhz = pole_hz/1e6
print pole_mhz
let vdown = $vmid - 0.1
alter vprop dc = $&vdown
ac dec 40 1e5 1e10
let gain = vdb(iout2)
meas ac gain_low find gain at=1e5
let gain_norm = gain - gain_low
meas ac pole_hz when gain_norm=-3
let pole_low_mhz = pole_hz/1e6
print pole_low_mhz
.endc
.end
