dac steps and band overlap under one mismatch sample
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
vsense vdd vddring 0
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code and band through kit drivers, each driver input at the inverse of its bit
* of the level on code_level or band_level
* code_pick adds the codes on both sides of every group change and of every binary lsb change,
* so that one dc sweep over code_pick steps through all of them
vcode code_set 0 0.25
vpick code_pick 0 0
bcode code_level 0 v = v(code_set) + pwl(v(code_pick),
+ 0,0, 1,1, 2,2, 3,3, 4,4, 5,7, 6,8, 7,15, 8,16, 9,31, 10,32, 11,63, 12,64, 13,95, 14,96,
+ 15,127, 16,128, 17,159, 18,160, 19,191, 20,192, 21,223, 22,224, 23,255, 24,256, 25,287,
+ 26,288, 27,319, 28,320, 29,351, 30,352, 31,383, 32,384, 33,415, 34,416, 35,447, 36,448,
+ 37,479, 38,480, 39,511, 40,512, 41,543, 42,544, 43,575, 44,576, 45,607, 46,608, 47,639,
+ 48,640, 49,671, 50,672, 51,703, 52,704, 53,735, 54,736, 55,767, 56,768, 57,799, 58,800,
+ 59,831, 60,832, 61,863, 62,864, 63,895, 64,896, 65,927, 66,928, 67,959, 68,960, 69,991,
+ 70,992, 71,1023)
vband band_level 0 0.25
bc9 n9 0 v={vdd}*(1 - floor(v(code_level)/512) + 2*floor(v(code_level)/1024))
bc8 n8 0 v={vdd}*(1 - floor(v(code_level)/256) + 2*floor(v(code_level)/512))
bc7 n7 0 v={vdd}*(1 - floor(v(code_level)/128) + 2*floor(v(code_level)/256))
bc6 n6 0 v={vdd}*(1 - floor(v(code_level)/64) + 2*floor(v(code_level)/128))
bc5 n5 0 v={vdd}*(1 - floor(v(code_level)/32) + 2*floor(v(code_level)/64))
bc4 n4 0 v={vdd}*(1 - floor(v(code_level)/16) + 2*floor(v(code_level)/32))
bc3 n3 0 v={vdd}*(1 - floor(v(code_level)/8) + 2*floor(v(code_level)/16))
bc2 n2 0 v={vdd}*(1 - floor(v(code_level)/4) + 2*floor(v(code_level)/8))
bc1 n1 0 v={vdd}*(1 - floor(v(code_level)/2) + 2*floor(v(code_level)/4))
bc0 n0 0 v={vdd}*(1 - floor(v(code_level)/1) + 2*floor(v(code_level)/2))
bb2 nb2 0 v={vdd}*(1 - floor(v(band_level)/4) + 2*floor(v(band_level)/8))
bb1 nb1 0 v={vdd}*(1 - floor(v(band_level)/2) + 2*floor(v(band_level)/4))
bb0 nb0 0 v={vdd}*(1 - floor(v(band_level)/1) + 2*floor(v(band_level)/2))
xd9 n9 0 0 vdd vdd c9 sky130_fd_sc_hd__inv_1
xd8 n8 0 0 vdd vdd c8 sky130_fd_sc_hd__inv_1
xd7 n7 0 0 vdd vdd c7 sky130_fd_sc_hd__inv_1
xd6 n6 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1
xd5 n5 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_1
xd4 n4 0 0 vdd vdd c4 sky130_fd_sc_hd__inv_1
xd3 n3 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
xd2 n2 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
xd1 n1 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xd0 n0 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xdcode vdd 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdac vdd 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ibdac vbpc iin_dac pll_dac
vmdac iin_dac iin 0

* proportional path at rest
xvi vdd 0 vref vref ibvi vbpc iin pll_vi

xdb2 nb2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xdb1 nb1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xdb0 nb0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1

xring vddring 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* loads
xdiv2 vdd 0 ck ckb en ck2 ck2b pll_div2
xdiv vdd 0 ck2 vdd 0 en fb pll_div
cfb fb 0 10f
xout vdd 0 ck ckb en clkout pll_outbuf
cload clkout 0 0.5p
cwiin iin 0 15f
cwck ck 0 8f
cwckb ckb 0 8f
cwck2 ck2 0 4f

* holds IIN at the running level for the static currents, open while the ring runs
rhold iin iin_hold 1e12
vhold iin_hold 0 1.1

.ic v(xring.ring1)=0
.csparam v_supply = {vdd}
.option klu

.control
set num_threads=1
* an operating point of this circuit can need a few hundred newton iterations, and the raised
* limit lets it converge so rather than through far slower gmin stepping
option itl1=400
set vs = "$&v_supply"
let vt = v_supply/2
set vt = "$&vt"

* free-running points of the ring over the whole range, band and code
* the ring settles within 10 ns of its start, and each run stops about a nanosecond after four
* periods from there at the point's nominal frequency, so a point slower by a tenth fails its
* measure and voids the run
compose point_band values 0 2 4 7
compose point_code values 0 0 512 1023
compose point_stop values 20n 17.5n 16n 15n
let point_f = vector(4)*0
let v_run = 0
let p = 0
while p lt 4
  let level = point_band[p] + 0.25
  alter vband dc = $&level
  let level = point_code[p] + 0.25
  alter vcode dc = $&level
  let stop = point_stop[p]
  set stop = "$&stop"
  tran 20p $stop
  meas tran tstart when v(ck)=$vt rise=1 td=10n
  meas tran tstop when v(ck)=$vt rise=5 td=10n
  meas tran iin_avg avg v(iin) from=$&tstart to=$&tstop
  let f_run = 4/(tstop - tstart)/1e6
  set f_run = "$&f_run"
  set iin_run = "$&iin_avg"
  setplot const
  destroy all
  let point_f[p] = $f_run
  if p = 2
    let v_run = $iin_run
  end
  let p = p + 1
end

* static currents into the running level, with current tolerances tight enough for nA differences
* the ring's metastable nodes converge only at the default voltage tolerance, and the pseudo-transient
* fallback is kept short because the ring oscillates through it
alter rhold = 1m
alter vhold dc = $&v_run
option reltol=1e-5 abstol=1e-13
optran 1 1 1 10p 5n 0

* dac codes on both sides of every group change and of every binary lsb change, at band 0
alter vband dc = 0.25
alter vcode dc = 0.25
dc vpick 0 71 1
let codes = floor(v(code_level))
let i_code = i(vmdac)
let n_codes = length(codes)

* a point can land on a false solution of amperes from the state that the points before it left,
* and such a point is solved again on its own
set sweep_plot = $curplot
let c = 0
while c lt n_codes
  if abs(i_code[c]) gt 1e-3
    alter vpick dc = $&c
    op
    let i_alone = i(vmdac)
    set i_alone = "$&i_alone"
    setplot $sweep_plot
    let i_code[c] = $i_alone
    echo "sweep point $&c solved alone"
  end
  let c = c + 1
end

* steps between adjacent codes as a share of the end-point lsb
let lsb = (i_code[n_codes - 1] - i_code[0])/1023
let dac_worst_step_lsb = 1e9
let dac_worst_group_step_lsb = 1e9
let dac_worst_code = -1
let c = 0
while c lt n_codes - 1
  if codes[c + 1] = codes[c] + 1
    let step = (i_code[c + 1] - i_code[c])/lsb
    if step lt dac_worst_step_lsb
      let dac_worst_step_lsb = step
      let dac_worst_code = codes[c]
    end
    if codes[c + 1] - 32*floor(codes[c + 1]/32) = 0
      if step lt dac_worst_group_step_lsb
        let dac_worst_group_step_lsb = step
      end
    end
  end
  if codes[c] = 512
    let i_half = i_code[c] - i_code[0]
  end
  let c = c + 1
end
let i_span = i_code[n_codes - 1] - i_code[0]
let dac_lsb_ua = lsb*1e6
let dac_span_ua = i_span*1e6
print dac_worst_step_lsb dac_worst_group_step_lsb dac_worst_code dac_lsb_ua dac_span_ua
set i_half = "$&i_half"
set i_span = "$&i_span"
setplot const
destroy all
let i_half = $i_half
let i_span = $i_span

* every band at code 0
alter vpick dc = 0
dc vband 0.25 7.25 1
let i_band = i(vhold)
let i_band = i_band - i_band[0]

* switched current of each free-running point
let point_x = vector(4)*0
let p = 0
while p lt 4
  let point_x[p] = i_band[point_band[p]]
  if point_code[p] = 512
    let point_x[p] = point_x[p] + i_half
  end
  if point_code[p] = 1023
    let point_x[p] = point_x[p] + i_span
  end
  let p = p + 1
end

* band ends through the ring's curve, a cubic through the four points
let end_x = vector(16)*0
let end_f = vector(16)*0
let band = 0
while band lt 8
  let end_x[band] = i_band[band]
  let end_x[band + 8] = i_band[band] + i_span
  let band = band + 1
end
let e = 0
while e lt 16
  let target = end_x[e]
  let acc = 0
  let i = 0
  while i lt 4
    let term = point_f[i]
    let j = 0
    while j lt 4
      if j ne i
        let term = term*(target - point_x[j])/(point_x[i] - point_x[j])
      end
      let j = j + 1
    end
    let acc = acc + term
    let i = i + 1
  end
  let end_f[e] = acc
  let e = e + 1
end

* least overlap of adjacent bands as a share of the upper band's span
let band_overlap_pct = 1e9
let band = 0
while band lt 7
  let overlap = (end_f[band + 8] - end_f[band + 1])/(end_f[band + 9] - end_f[band + 1])*100
  if overlap lt band_overlap_pct
    let band_overlap_pct = overlap
  end
  let band = band + 1
end
let f_low_mhz = end_f[0]
let f_high_mhz = end_f[15]
let v_iin_run = v_run
let band_step_ua = i_band[7]/7*1e6
print band_overlap_pct f_low_mhz f_high_mhz v_iin_run band_step_ua
.endc

.end
