pump current at each trim code, and the proportional filter
.include ../spice/pll_bias.spice
.include ../spice/pll_cp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdvi ibvi ibvi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the v-to-i's input diode

* static switch levels, output held at VREF
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xcp vdd 0 up upb dn dnb en trim5 trim4 trim3 trim2 trim1 trim0 ibcp vref vprop pll_cp
vhold vprop vref 0

* disabled pump on the dac's sink, for the filter's impedance
vlow low 0 0
vhigh high 0 {vdd}
xfilter vdd 0 low high low high low low low low low low low ibdac vref vpropf pll_cp
iac vref vpropf dc 0 ac 1

.control
set num_threads=1

* filter between VPROP and VREF
ac dec 20 1e4 1e10
let zfilter = mag(v(vpropf) - v(vref))
let r_ohm = zfilter[0]
let zcut = r_ohm / sqrt(2)
meas ac filter_pole_hz when zfilter=$&zcut fall=1
let c2_f = 1 / (2 * 3.14159265358979 * r_ohm * filter_pole_hz)
print r_ohm c2_f
destroy all

* up and down currents over the trim codes
* the switches are set by alter, since alterparam needs a reset that reloads the kit for each point
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  foreach k 0 1 2 3 4 5
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vt{$k} dc = $&level
    let rest = floor(rest / 2)
  end
  foreach state 0 1 2
    let level = supply * ($state eq 1)
    alter vup dc = $&level
    let level = supply - level
    alter vupb dc = $&level
    let level = supply * ($state eq 2)
    alter vdn dc = $&level
    let level = supply - level
    alter vdnb dc = $&level
    op
    let held = i(vhold)
    set i_{$state} = "$&held"
    destroy all
  end
  let up_a = $i_1 - $i_0
  let down_a = $i_0 - $i_2
  echo "pump_c{$code}_up_a = $&up_a"
  echo "pump_c{$code}_down_a = $&down_a"
end
.endc
.end
