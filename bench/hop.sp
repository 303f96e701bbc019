band hop balance at every band boundary
.include ../spice/pll_ring.spice
.include ../spice/pll_bias.spice
.include ../spice/pll_dac.spice
.include dac_code.inc
.include ../spice/pll_vi.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice


vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en 0 ibcp ibdac ibvi vbp vbpc vbn vbnc vref pll_bias
xdcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's input diode

* integral code and band, each bit taken from a level a quarter above the number,
* so that alter sets them without a reset, which would reload the kit
vcode code_level 0 0.25
vband band_level 0 0.25
bc9 c9 0 v={vdd}*(floor(v(code_level)/512) - 2*floor(v(code_level)/1024))
bc8 c8 0 v={vdd}*(floor(v(code_level)/256) - 2*floor(v(code_level)/512))
bc7 c7 0 v={vdd}*(floor(v(code_level)/128) - 2*floor(v(code_level)/256))
bc6 c6 0 v={vdd}*(floor(v(code_level)/64) - 2*floor(v(code_level)/128))
bc5 c5 0 v={vdd}*(floor(v(code_level)/32) - 2*floor(v(code_level)/64))
bc4 c4 0 v={vdd}*(floor(v(code_level)/16) - 2*floor(v(code_level)/32))
bc3 c3 0 v={vdd}*(floor(v(code_level)/8) - 2*floor(v(code_level)/16))
bc2 c2 0 v={vdd}*(floor(v(code_level)/4) - 2*floor(v(code_level)/8))
bc1 c1 0 v={vdd}*(floor(v(code_level)/2) - 2*floor(v(code_level)/4))
bc0 c0 0 v={vdd}*(floor(v(code_level)) - 2*floor(v(code_level)/2))
xdcode vdd 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdac vdd 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ibdac vbpc iin pll_dac

* proportional path at rest
xvi vdd 0 vref vref ibvi vbpc iin pll_vi

* band code
bb0 band0 0 v={vdd}*(floor(v(band_level)) - 2*floor(v(band_level)/2))
bb1 band1 0 v={vdd}*(floor(v(band_level)/2) - 2*floor(v(band_level)/4))
bb2 band2 0 v={vdd}*(floor(v(band_level)/4) - 2*floor(v(band_level)/8))

* IIN held where the running ring sits, so the ring's own draw is the same in
* both settings of a hop and the source's current changes by the feed's step
vforce iin 0 1.05
xring vdd 0 band2 band1 band0 iin vbp vbpc ck ckb pll_ring

* sparse rather than klu: with klu and the drawn ring, an operating point at ff_cold failed every stepping
* method and fell to a pseudo-transient start that ran for over 25 minutes
.option sparse

.control
set num_threads=1
set unit_min = 2000
set unit_max = 0

* A hop from code 32 of band b to code 727 of band b-1, or from code 991 of
* band b-1 to code 296 of band b, balances when the band unit is 695 LSBs.
foreach viin 0.95 1.05 1.15
  alter vforce dc = $viin
  foreach b 1 2 3 4 5 6 7
    let below = $b - 1
    set below = $&below
    let level = $b + 0.25
    alter vband dc = $&level
    alter vcode dc = 32.25
    op
    set i_top = $&i(vforce)
    alter vcode dc = 296.25
    op
    set i_up = $&i(vforce)
    alter vcode dc = 306.25
    op
    set i_up_next = $&i(vforce)
    let level = $b - 0.75
    alter vband dc = $&level
    alter vcode dc = 727.25
    op
    set i_down = $&i(vforce)
    alter vcode dc = 737.25
    op
    set i_down_next = $&i(vforce)
    alter vcode dc = 991.25
    op
    let unit_down = 695 + ($i_top - $i_down) / (($i_down_next - $i_down) / 10)
    let unit_up = 695 - ($&i(vforce) - $i_up) / (($i_up_next - $i_up) / 10)
    echo "band_unit_down_b{$b}_v{$viin}_lsb = $&unit_down"
    echo "band_unit_up_b{$below}_v{$viin}_lsb = $&unit_up"
    if unit_down < $unit_min
      set unit_min = $&unit_down
    end
    if unit_up < $unit_min
      set unit_min = $&unit_up
    end
    if unit_down > $unit_max
      set unit_max = $&unit_down
    end
    if unit_up > $unit_max
      set unit_max = $&unit_up
    end
  end
end
let error = 695 - $unit_min
if $unit_max - 695 > error
  let error = $unit_max - 695
end
echo "band_unit_min_lsb = $unit_min"
echo "band_unit_max_lsb = $unit_max"
echo "hop_error_lsb = $&error"
.endc
.end
