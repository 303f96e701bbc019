pll_outbuf at 1.0 GHz into 0.5 pF
.include ../spice/pll_outbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vbuf vddo 0 {vdd}

* complementary clocks with 60 ps edges through kit inverters, in place of the ring's restorer
vckin ckin 0 pulse(0 {vdd} 0 60p 60p 440p 1n)
vckbin ckbin 0 pulse({vdd} 0 0 60p 60p 440p 1n)
xick ckin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
xickb ckbin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

* enable through a kit buffer, asserted at 3 ns
venin enin 0 pwl(0 0 3n 0 3.06n {vdd})
xben enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

vmck ck ckpin 0
xbuf vddo 0 ckpin ckb en out pll_outbuf

* clock tree root and its wire
cload out 0 0.5p

.control
set num_threads=1
tran 2p 20n
meas tran avg_vdd avg v(vdd) from=10n to=20n
let half = avg_vdd/2
let low = 0.2*avg_vdd
let high = 0.8*avg_vdd

* held low while disabled
meas tran out_disabled_v max v(out) from=0.5n to=3n

* duty cycle over five periods
meas tran t_up1 when v(out)=$&half rise=1 td=12n
meas tran t_down1 when v(out)=$&half fall=1 td=$&t_up1
meas tran t_up6 when v(out)=$&half rise=6 td=12n
let duty_pct = 100*(t_down1 - t_up1)/((t_up6 - t_up1)/5)

* edges at the load
meas tran rise_s trig v(out) val=$&low rise=1 td=$&t_down1 targ v(out) val=$&high rise=1 td=$&t_down1
meas tran fall_s trig v(out) val=$&high fall=1 td=$&t_up1 targ v(out) val=$&low fall=1 td=$&t_up1
let t_rise_ps = rise_s*1e12
let t_fall_ps = fall_s*1e12

* CK to OUT, both edges
meas tran t_ck_up when v(ck)=$&half rise=1 td=15n
meas tran t_out_up when v(out)=$&half rise=1 td=$&t_ck_up
meas tran t_ck_down when v(ck)=$&half fall=1 td=15n
meas tran t_out_down when v(out)=$&half fall=1 td=$&t_ck_down
let delay_ps = 0.5e12*((t_out_up - t_ck_up) + (t_out_down - t_ck_down))

* charge drawn by CK over one rising edge
meas tran t_ck_start when v(ck)=0.05 rise=1 td=16n
meas tran q_ck integ i(vmck) from=$&t_ck_start to=16.45n
let cin_ff = q_ck/avg_vdd*1e15

meas tran avg_current avg i(vbuf) from=10n to=20n
let outbuf_power_mw = -avg_current*avg_vdd*1e3

print t_rise_ps t_fall_ps duty_pct delay_ps outbuf_power_mw cin_ff out_disabled_v
.endc
.end
