output buffer noise by stage, each with its input held where its output crosses mid-supply
.include ../spice/pll_outbuf.spice
.option sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}

* gate on CK
vhold1 ck1 0 dc 0 ac 1
x1 vdd 0 ck1 0 en out1 pll_outbuf
cload1 out1 0 0.5p

* later stages, each instance held at the input of one
x2 vdd 0 0 0 en out2 pll_outbuf
vhold2 x2.ng 0 dc 0 ac 1
cload2 out2 0 0.5p
x3 vdd 0 0 0 en out3 pll_outbuf
vhold3 x3.n1 0 dc 0 ac 1
cload3 out3 0 0.5p
x4 vdd 0 0 0 en out4 pll_outbuf
vhold4 x4.n2 0 dc 0 ac 1
cload4 out4 0 0.5p

.control
set num_threads=1
set filetype=ascii
op
let top = v(vdd)
let half = top / 2
set top = "$&top"
set half = "$&half"
destroy all

* trip points, found on a 20 mV grid and then on the 1 mV grid around it
* every sweep point is solved from the start in the kit's hspice mode, and at ff_cold each
* falls back to gmin stepping, so the fine grid covers only 60 mV
set outs = ( x1.ng x2.n1 x3.n2 out4 )
foreach k 1 2 3 4
  set node = $outs[$k]
  dc vhold{$k} 0 $top 20m
  meas dc trip when v($node)=$half fall=1
  let low = 0.02*floor(trip/0.02) - 0.02
  if low lt 0
    let low = 0
  end
  let high = low + 0.06
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc vhold{$k} $low $high 1m
  meas dc trip when v($node)=$half fall=1
  set trip{$k} = "$&trip"
  destroy all
end
echo "outbuf_trip_v = $trip1 $trip2 $trip3 $trip4"
alter vhold1 dc = $trip1
alter vhold2 dc = $trip2
alter vhold3 dc = $trip3
alter vhold4 dc = $trip4

* noise at each stage output
foreach k 1 2 3 4
  set node = $outs[$k]
  noise v($node) vhold{$k} dec 10 1k 100g 1
  setplot noise1
  write noise_{$k}.raw
  destroy all
end
.endc
.end
