detector input pair noise in evaluation, with the edge and the window it is judged over
.include ../spice/pll_bbpd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option sparse

vdd vdd 0 {vdd}

* feedback edge through a kit driver, REF high
vfbs fbs 0 pulse(0 {vdd} 1n 60p 60p 4n 10n)
xfb1 fbs 0 0 vdd vdd fbn sky130_fd_sc_hd__inv_1
xfb2 fbn 0 0 vdd vdd fbe sky130_fd_sc_hd__inv_2
cw_fbe fbe 0 10f
xedge vdd 0 vdd fbe early_e pll_bbpd
cw_early_e early_e 0 10f

* reference edge with FB settled high
vrefs refs 0 pulse(0 {vdd} 1n 60p 60p 4n 10n)
xref1 refs 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1
xref2 refn 0 0 vdd vdd refw sky130_fd_sc_hd__inv_2
cw_refw refw 0 10f
xwin vdd 0 refw 0 early_w pll_bbpd
cw_early_w early_w 0 10f
vwinp xwin.fbd 0 dc {vdd}
vwinn xwin.fbb 0 dc 0

* input pair with the tail on and the latch outputs held at their precharge level
* the pair is held at mid-supply, not at the crossing, where it barely conducts. the balance
* is struck by the charge each side draws while the inputs pass through mid-supply.
* the meter reads the difference of the two drain currents
xnoise vdd 0 vdd 0 early_n pll_bbpd
vfbd xnoise.fbd 0 dc {vdd/2} ac 1
vfbb xnoise.fbb 0 dc {vdd/2}
vholdp xnoise.outp 0 {vdd}
vholdn xnoise.outn 0 {vdd}
hmeter meter 0 poly(2) vholdp vholdn 0 1 -1
rmeter meter 0 1meg

.control
set num_threads=1
set filetype=ascii
op
let top = v(vdd)
let half = top / 2
let low = -0.1 * top
let high = 0.1 * top
let window_end = 0.75 * top
set half = "$&half"
set low = "$&low"
set high = "$&high"
set window_end = "$&window_end"
set top = "$&top"
destroy all

* crossing of the complementary inputs on a rising FB, and its slew
tran 1p 6n
let spread = v(xedge.fbd) - v(xedge.fbb)
meas tran t_cross when spread=0 rise=1
meas tran v_cross find v(xedge.fbd) at=t_cross
meas tran t_low when spread=$low rise=1
meas tran t_high when spread=$high rise=1
let slew = ($high - $low) / (t_high - t_low)
echo "bbpd_cross_v = $&v_cross"
echo "bbpd_slew_v_per_s = $&slew"
destroy all

* the pair integrates until the outputs have fallen about a PMOS threshold, taken as a quarter of
* VDD. the window is timed with the full input, which is the shortest and so the noisiest case.
tran 1p 6n
let common = (v(xwin.outp) + v(xwin.outn)) / 2
meas tran t_ref when v(refw)=$half rise=1
meas tran t_window when common=$window_end fall=1
let window = t_window - t_ref
echo "bbpd_window_s = $&window"
destroy all

noise v(meter) vfbd dec 10 1k 10g 1
setplot noise1
write noise.raw
.endc
.end
