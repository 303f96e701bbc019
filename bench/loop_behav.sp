cordon-pll behavioural loop around the loop logic in co-simulation

.param vdd=1.8
.param fref=50e6 ndiv=20 flock=1e9
.param icp=42.5u rprop=12k cprop=0.74p
.param kv=500e6 kdac=100e3 codelock=514
.param start_error=0.5n ref_step=300p t_step=3.505u

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* reference with its phase step
* The step is switched while both copies are low, so no edge is cut.
vref_early ref_early 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vref_late ref_late 0 pulse(0 {vdd} {10n + ref_step} 50p 50p 9.95n 20n)
bref ref 0 v = time < {t_step} ? v(ref_early) : v(ref_late)

* controls: reset released at 5 ns, resume high
vreset reset_a 0 pwl(0 0 5n 0 5.05n {vdd})
vresume resume_a 0 {vdd}

* oscillator (v-to-i and ring) as excess phase in ring cycles
bphase 0 excess i = (time > 0 ? 1e-9 : 0) * (kdac * (v(code) - codelock) + kv * (v(vprop) - v(vref)))
cphase excess 0 1n
rphase excess 0 1e12

* ring clock and divider by 20, both taken from the phase
* The divider works on the phase itself, so the feedback edge is exact.
bring ring 0 v = {vdd/2} * (1 + tanh(20 * sin(2 * pi * (flock * (time - 10n - start_error) + v(excess)))))
bfb fb 0 v = {vdd/2} * (1 + tanh(300 * sin(2 * pi * (flock * (time - 10n - start_error) + v(excess)) / ndiv)))

* into the digital domain
abridge_in [ref fb reset_a resume_a] [ref_d fb_d reset_d resume_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

apullup one pullup
.model pullup d_pullup
apulldown zero pulldown
.model pulldown d_pulldown

* tristate pfd with its reset delay
aup one ref_d zero clear up upb flop
adown one fb_d zero clear down downb flop
aclear [up down] clear and_reset
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model and_reset d_and rise_delay=120p fall_delay=20p

* pump into r || c2 to vref
abridge_pump [up down] [up_a down_a] bridge_pump
.model bridge_pump dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump vref vprop i = icp * (v(up_a) - v(down_a))
rprop vprop vref {rprop}
cprop vprop vref {cprop}

* bang-bang detector: feedback sampled on the reference edge
adetector fb_d ref_d zero zero early_d earlyb flop

* loop logic
* d_cosim holds its outputs at 0 through the operating point, so the reset
* values reach the bridges at the first time step. The oscillator ignores the
* code until then because its source is zero at time zero.
alogic [reset_d resume_d early_d fb_d ref_d]
+ [loss lock en_out en_div en_pump en_bias sel1 sel0
+  trim5 trim4 trim3 trim2 trim1 trim0 band2 band1 band0
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["build/pll_logic_cosim.vvp"] delay=10p

* code into the oscillator
abridge_code [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 lock loss]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 lock_a loss_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
bcode code 0 v = 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5)
+ + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)

.option noinit

.control
set num_threads=1
save ref fb ring code vprop excess lock_a loss_a
tran 10p 6u 0 10p

* time error over the last ten reference cycles
* A failed measure keeps its old value, so both are preset to give a huge
* error instead.
let worst = 0
let cycle = 0
while cycle < 10
  let t_ref = 0
  let t_fb = 1
  let t_from = 5.795u + cycle * 20n
  meas tran t_ref when v(ref)=0.9 rise=1 from=$&t_from
  let t_fb_from = t_ref - 10n
  meas tran t_fb when v(fb)=0.9 rise=1 from=$&t_fb_from
  let error = abs(t_fb - t_ref)
  if error gt worst
    let worst = error
  end
  let cycle = cycle + 1
end
let max_error_ps = worst * 1e12

* output period over the same span
meas tran t_ring_start when v(ring)=0.9 rise=1 from=5.795u
meas tran t_ring_stop when v(ring)=0.9 rise=201 from=5.795u
let period_ps = (t_ring_stop - t_ring_start) / 200 * 1e12

let t_lock = -1e-6
meas tran t_lock when v(lock_a)=0.5 rise=1
let lock_us = t_lock * 1e6
meas tran lock_end find v(lock_a) at=5.999u
meas tran loss_end find v(loss_a) at=5.999u
meas tran code_end find v(code) at=5.999u
let lock_flag = lock_end gt 0.5
let loss_flag = loss_end gt 0.5

echo "max_error_ps = $&max_error_ps"
echo "period_ps = $&period_ps"
echo "code = $&code_end"
echo "lock = $&lock_flag"
echo "lock_us = $&lock_us"
echo "loss_of_lock = $&loss_flag"
rusage elapsed time tranpoints
.endc

.end
