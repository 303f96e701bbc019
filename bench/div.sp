feedback divider chain, divide-by-2 into divide-by-8, 9 and 10

.include ../spice/pll_div2.spice
.include ../spice/pll_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param f_in = 1.45e9
.param t_en = 2n
.param t_stop = {t_en + 170/f_in}

* supplies, drivers apart from each divider chain
vdrv vdrv 0 {vdd}
vd8 vd8 0 {vdd}
vd9 vd9 0 {vdd}
vd10 vd10 0 {vdd}

* ring clock, complementary through kit inverters
vsrc src 0 pulse(0 {vdd} {0.25/f_in} 60p 60p {0.5/f_in - 60p} {1/f_in})
xck1 src 0 0 vdrv vdrv ckb sky130_fd_sc_hd__inv_4
xck2 ckb 0 0 vdrv vdrv ck sky130_fd_sc_hd__inv_4

* enable from the logic, released after the clock runs
ven enin 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
xen1 enin 0 0 vdrv vdrv enb sky130_fd_sc_hd__inv_2
xen2 enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2

* one chain per ratio, select pins tied
xh8 vd8 0 ck ckb en ck8 ckb8 pll_div2
xd8 vd8 0 ck8 0 0 en fb8 pll_div
xh9 vd9 0 ck ckb en ck9 ckb9 pll_div2
xd9 vd9 0 ck9 0 vd9 en fb9 pll_div
xh10 vd10 0 ck ckb en ck10 ckb10 pll_div2
xd10 vd10 0 ck10 vd10 0 en fb10 pll_div

* feedback load: pfd and bang-bang detector inputs as two kit inverters, plus the route
xl8a fb8 0 0 vdrv vdrv l8a sky130_fd_sc_hd__inv_2
xl8b fb8 0 0 vdrv vdrv l8b sky130_fd_sc_hd__inv_2
xl9a fb9 0 0 vdrv vdrv l9a sky130_fd_sc_hd__inv_2
xl9b fb9 0 0 vdrv vdrv l9b sky130_fd_sc_hd__inv_2
xl10a fb10 0 0 vdrv vdrv l10a sky130_fd_sc_hd__inv_2
xl10b fb10 0 0 vdrv vdrv l10b sky130_fd_sc_hd__inv_2
cr8 fb8 0 8f
cr9 fb9 0 8f
cr10 fb10 0 8f

.tran {0.2/f_in} {t_stop} 0 {1/(50*f_in)}
.csparam f_ring = {f_in}
.csparam v_supply = {vdd}
.csparam t_enable = {t_en}

.control
set num_threads=1
run

* rising edges of each feedback output, a missing edge stays at zero
let count_errors = 0
foreach n 8 9 10
  let edge = vector(8)*0
  let k = 1
  while k le 8
    let tr = 0
    meas tran tr when v(fb$n)=$&v_supply/2 rise=$&k
    let edge[k-1] = tr
    let k = k + 1
  end
  let ideal = 2*$n/f_ring
  let k = 0
  while k lt 7
    if abs(edge[k+1] - edge[k] - ideal) gt 1e-3*ideal
      let count_errors = count_errors + 1
    end
    let k = k + 1
  end
  let ratio_$n = (edge[7] - edge[1])*f_ring/6
  print ratio_$n
  if $n eq 10
    let t_from = edge[1]
    let t_to = edge[7]
  end
end
print count_errors

* feedback held low before the release
meas tran fb_disabled_v max v(fb10) from=0.5n to=$&t_enable

* supply of the N = 20 chain over whole output periods
meas tran i_div avg i(vd10) from=$&t_from to=$&t_to
let div_power_mw = -i_div*v_supply*1e3
print div_power_mw
.endc

.end
