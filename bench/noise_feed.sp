current noise into the ring supply from the bias, band bank, DAC and proportional path
.include dac_code.inc
.param band=4 code=512 trim=26 pump_on=0 viin=1.1
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.option sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias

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

* pump and filter
* pump_on=1 holds UP and DN both on, as during the PFD's reset pulse
vup nup 0 {vdd*(1-pump_on)}
vupb nupb 0 {vdd*pump_on}
xdup nup 0 0 vdd vdd up sky130_fd_sc_hd__inv_1
xdupb nupb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
xddn nup 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1
xddnb nupb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
vt5 nt5 0 {vdd*(1-(floor(trim/32)-2*floor(trim/64)))}
vt4 nt4 0 {vdd*(1-(floor(trim/16)-2*floor(trim/32)))}
vt3 nt3 0 {vdd*(1-(floor(trim/8)-2*floor(trim/16)))}
vt2 nt2 0 {vdd*(1-(floor(trim/4)-2*floor(trim/8)))}
vt1 nt1 0 {vdd*(1-(floor(trim/2)-2*floor(trim/4)))}
vt0 nt0 0 {vdd*(1-(trim-2*floor(trim/2)))}
xdt5 nt5 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_1
xdt4 nt4 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xdt3 nt3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xdt2 nt2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xdt1 nt1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xdt0 nt0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xcp vdd 0 up upb dn dnb en t5 t4 t3 t2 t1 t0 ibcp vref vprop pll_cp
xvi vdd 0 vprop vref ibvi vbpc iin pll_vi

* band code
vb0 nb0 0 {vdd*(1-bit0)}
vb1 nb1 0 {vdd*(1-bit1)}
vb2 nb2 0 {vdd*(1-bit2)}
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xring vdd 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring
cwck ck 0 8f
cwckb ckb 0 8f

* supply held at the ring's mean level
* the current into the holder is the feed's noise; the ring's own devices
* also reach it here and are left out when the groups are summed
vholdiin iin 0 {viin}
hmeter meter 0 vholdiin 1
rmeter meter 0 1meg
* input reference that .noise requires
vin nin 0 dc 0 ac 1
rin nin 0 1k

.control
set num_threads=1
set filetype=ascii
op
print v(vprop) v(vref) i(vholdiin)
noise v(meter) vin dec 5 1k 1g 1
setplot noise1
write noise.raw
.endc
.end
