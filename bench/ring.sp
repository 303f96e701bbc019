ring oscillator band and current sweep
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band=0 dac=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd vdd 0 {vdd}
vsense vdd vddring 0

* bias
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvi ibvi ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit current probe
xup up vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupc upd vbpc up vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit upd 0 1.1

* dac and v-to-i stand-in
* cascoded unit arrays on the bias, as the dac and v-to-i outputs are, so the
* injection tracks the band cells: ten units for the v-to-i at rest, and
* fifteen more for the full dac, switched by their cascode gate as the
* band cells are
xvi1 vix vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
xvi2 jout vbpc vix vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
xdac1 dacx vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
xdac2 jout gdac dacx vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15
vdacon dacon 0 {vdd*dac}
xdacn gdac dacon vbpc 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacp gdac dacon vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vinj jout iin 0
cext iin 0 150f $ dac and v-to-i output drains

* band code
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}

xring vddring 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
* four inverter inputs stand for the divide-by-2 flip-flop on each phase,
* and the real output buffer into its 0.5 pF
xdck1 ck 0 0 vdd vdd dck1 sky130_fd_sc_hd__inv_1
xdck2 ck 0 0 vdd vdd dck2 sky130_fd_sc_hd__inv_1
xdck3 ck 0 0 vdd vdd dck3 sky130_fd_sc_hd__inv_1
xdck4 ck 0 0 vdd vdd dck4 sky130_fd_sc_hd__inv_1
xdckb1 ckb 0 0 vdd vdd dckb1 sky130_fd_sc_hd__inv_1
xdckb2 ckb 0 0 vdd vdd dckb2 sky130_fd_sc_hd__inv_1
xdckb3 ckb 0 0 vdd vdd dckb3 sky130_fd_sc_hd__inv_1
xdckb4 ckb 0 0 vdd vdd dckb4 sky130_fd_sc_hd__inv_1
xout vdd 0 ck ckb en clkout pll_outbuf
cload clkout 0 0.5p
cwck ck 0 8f
cwckb ckb 0 8f

.ic v(xring.ring1)=0

.control
set num_threads=1
set flo = ( )
set fhi = ( )

* band sweep at both ends of the dac
foreach k 0 1
  alterparam dac=$k
  if $k = 0
    set tag = lo
  else
    set tag = hi
  end
  foreach b 0 1 2 3 4 5 6 7
    alterparam band=$b
    reset
    tran 20p 70n
    meas tran tstart when v(ck)=0.9 rise=1 td=15n
    meas tran tstop when v(ck)=0.9 rise=21 td=15n
    meas tran iunit avg i(vunit) from=15n to=70n
    let fmhz = 20/(tstop-tstart)/1e6
    let iiin = (55+10*$b+15*$k)*iunit/1u
    echo "f_b{$b}_{$tag}_mhz = $&fmhz"
    echo "i_b{$b}_{$tag}_ua = $&iiin"
    if $k = 0
      set flo = ( $flo $&fmhz )
    else
      set fhi = ( $fhi $&fmhz )
    end
  end
end

* top point, band 7 and full injection
meas tran viinmax avg v(iin) from=15n to=70n
meas tran ivdd avg i(vsense) from=15n to=70n
meas tran tfall when v(ck)=0.9 fall=1 td=tstart
let iblock = ivdd/1u
let duty = (tfall-tstart)/(tstop-tstart)*2000
echo "v_iin_max = $&viinmax"
echo "i_vdd_ua = $&iblock"
echo "duty_pct = $&duty"
let iu = iunit/1u
echo "i_unit_ua = $&iu"

* range and overlap
compose vlo values $flo
compose vhi values $fhi
let overlap = (vhi[0,6] - vlo[1,7]) / (vhi[1,7] - vlo[1,7]) * 100
let overlapmin = vecmin(overlap)
let flow = vlo[0]
let fhigh = vhi[7]
let kdac = (vhi[4] - vlo[4]) / 1023 * 1000
echo "f_low_mhz = $&flow"
echo "f_high_mhz = $&fhigh"
echo "overlap_pct = $&overlapmin"
echo "k_dac_b4_khz = $&kdac"
.endc
.end
