`timescale 1ns/1fs

module model_top;
  import model_params::*;

  // run controls
  string params_path;
  string trace_path;
  string pattern;
  int    max_cycles = 10000;
  int    stop_after_lock = 0;
  int    stop_after_fail = 0;
  int    release_edge = 4;
  int    seed = 1;
  int    ref_step_cycle = -1;
  int    pattern_cycle = -1;
  int    swallow_cycle = -1;
  int    swallow_delay = -1;
  int    drift_delay = -1;
  int    drift_cycles = 1;
  int    drift_return = 0;
  real   sigma_t = 3.0e-12;
  real   ref_step = 0.0;
  real   start_phase = 0.0;
  real   drift = 0.0;
  real   fb_lag_on_pump = 0.0;
  logic  realign_on_pump = 1'b0;
  real   update_step = 0.05;
  real   period;

  // loop signals
  logic        ref_clk = 1'b0;
  logic        fb_clk;
  logic        early_detector;
  logic        early;
  logic        reset_n = 1'b0;
  logic        tick = 1'b0;
  logic        reg_write;
  logic [2:0]  reg_address;
  logic [31:0] reg_write_data;
  logic [31:0] reg_read_data;
  logic [9:0]  code;
  logic [31:1] dac_unary;
  logic [4:0]  dac_lsb;
  logic [9:0]  dac_code;
  logic [2:0]  band;
  logic [5:0]  pump;
  logic [1:0]  sel;
  logic        en_bias, bias_fast, en_pump, en_div, en_out;
  logic        lock, loss_of_lock, cal_fail;
  logic        up, down;
  logic        read_trim = 1'b0;
  real         vprop, charge, lead, scale = 1.0;
  real         phase, phase_previous, time_now, time_previous, frequency;
  real         realign_time = 0.0;
  int          vprop_update, ring_update, cycle = -1;
  int          swallow_requests = 0, realign_requests = 0;
  int          lost_counts, late_edges, fraction_bits;

  initial begin
    void'($value$plusargs("params=%s", params_path));
    if (params_path == "") $fatal(1, "no +params= file given");
    model_params::load(params_path);
    void'($value$plusargs("cycles=%d", max_cycles));
    void'($value$plusargs("stop_after_lock=%d", stop_after_lock));
    void'($value$plusargs("stop_after_fail=%d", stop_after_fail));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("sigma_t=%e", sigma_t));
    void'($value$plusargs("start_phase=%e", start_phase));
    void'($value$plusargs("ref_step=%e", ref_step));
    void'($value$plusargs("ref_step_cycle=%d", ref_step_cycle));
    void'($value$plusargs("pattern=%s", pattern));
    void'($value$plusargs("pattern_cycle=%d", pattern_cycle));
    void'($value$plusargs("swallow_cycle=%d", swallow_cycle));
    void'($value$plusargs("swallow_delay=%d", swallow_delay));
    void'($value$plusargs("drift=%e", drift));
    void'($value$plusargs("drift_delay=%d", drift_delay));
    void'($value$plusargs("drift_cycles=%d", drift_cycles));
    void'($value$plusargs("drift_return=%d", drift_return));
    realign_on_pump = $value$plusargs("fb_lag_on_pump=%e", fb_lag_on_pump);
    void'($value$plusargs("update_step=%e", update_step));
    period = 1.0e9 / reference_hz;
    if (divider_delay_s * 1.0e9 < update_step)
      $fatal(1, "divider delay below the update step");
  end

  // reference with an optional phase step
  function automatic real ref_edge(int k);
    return period * (k + 1) + ((ref_step_cycle >= 0 && k - release_edge >= ref_step_cycle) ? ref_step * 1.0e9 : 0.0);
  endfunction

  initial begin
    #0.001;
    for (int k = 0; ; k++) begin
      #(ref_edge(k) - $realtime);
      ref_clk = 1'b1;
      #(period / 2.0);
      ref_clk = 1'b0;
    end
  end

  always #(update_step) tick = !tick;

  // the DAC sums its unary and binary lines
  assign dac_code = 10'($countones(dac_unary)) * 10'd32 + 10'(dac_lsb);

  // blocks
  pump_filter_model pump_filter (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .enable (en_pump && pump_released), .pump (pump), .tick (tick),
    .up (up), .down (down), .vprop (vprop), .charge (charge), .update (vprop_update));

  ring_model ring (
    .band (band), .code (dac_code), .enable (en_bias), .vprop (vprop), .vprop_update (vprop_update),
    .scale (scale), .phase (phase), .phase_previous (phase_previous), .time_now (time_now),
    .time_previous (time_previous), .frequency (frequency), .update (ring_update));

  divider_model divider (
    .sel (sel), .enable (en_div), .phase (phase), .phase_previous (phase_previous),
    .time_now (time_now), .time_previous (time_previous), .frequency (frequency),
    .ring_update (ring_update), .start_phase (start_phase), .swallow_requests (swallow_requests),
    .realign_requests (realign_requests), .realign_time (realign_time), .fb_clk (fb_clk),
    .lost_counts (lost_counts), .late_edges (late_edges));

  bbpd_model detector (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .sigma_t (sigma_t), .seed (seed),
    .early (early_detector), .lead (lead));

  // forced decision pattern
  always_comb begin
    early = early_detector;
    if (pattern_cycle >= 0 && cycle >= pattern_cycle && pattern.len() > 0)
      early = (pattern[(cycle - pattern_cycle) % pattern.len()] == "1");
  end

  register_driver registers (
    .ref_clk (ref_clk), .cycle (cycle), .read_trim (read_trim), .reg_read_data (reg_read_data),
    .reg_write (reg_write), .reg_address (reg_address), .reg_write_data (reg_write_data),
    .fraction_bits (fraction_bits));

  pll_logic logic_under_test (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early), .reset_n (reset_n),
    .reg_write (reg_write), .reg_address (reg_address), .reg_write_data (reg_write_data),
    .reg_read_data (reg_read_data), .code (code), .dac_unary (dac_unary), .dac_lsb (dac_lsb),
    .band (band), .pump (pump), .sel (sel), .en_bias (en_bias), .bias_fast (bias_fast),
    .en_pump (en_pump), .en_div (en_div), .en_out (en_out),
    .lock (lock), .loss_of_lock (loss_of_lock), .cal_fail (cal_fail));

  // reset release on a falling edge
  int edges = 0;
  real release_time = 0.0;
  always @(negedge ref_clk) begin
    edges++;
    if (edges == release_edge) begin
      reset_n = 1'b1;
      release_time = $realtime;
    end
  end

  // FB edges into reference slots
  int  slot_count = 0, next_count = 0, ref_index = -1;
  real slot_error = 0.0, next_error = 0.0, ref_last = -1.0e9;
  always @(posedge fb_clk) begin
    real delta;
    delta = $realtime - ref_last;
    if (delta <= period / 2.0) begin
      slot_count++;
      slot_error = delta;
    end else begin
      next_count++;
      next_error = $realtime - ref_edge(ref_index + 1);
    end
  end

  // The FB edge is placed two reference edges after the pump turns on, once
  // the code loaded with it has reached the ring, and the PFD is held off
  // until then so that the loop starts from VPROP = VREF.
  logic pump_seen = 1'b0;
  logic pump_released = 1'b1;
  int   realign_countdown = -1;
  always @(posedge en_pump) begin
    if (!pump_seen && realign_on_pump) begin
      realign_countdown = 2;
      pump_released = 1'b0;
    end
    pump_seen = 1'b1;
  end

  // monitor, assertions and trace
  int   trace_fd = 0;
  int   failures_code_step = 0, failures_band = 0, failures_fb = 0, failures_code_wrap = 0;
  int   failures_dac = 0, failures_bias_fast = 0, hops = 0;
  int   band_age = 0, state_age = 0, reset_age = 0;
  int   lock_cycle = -1, state = 0, state_previous = 0, state_before = 0, lock_previous = 0;
  int   resume_cycle = -1000, stop_cycle = -1, fail_cycle = -1;
  int   trim_retries = 0;
  logic [9:0] code_previous = 10'd512;
  logic [2:0] band_previous = 3'd4;
  logic [31:0] trim_result = '0;
  real  frequency_peak = 0.0;
  real  drift_start = -1.0;

  initial if ($value$plusargs("trace=%s", trace_path)) begin
    trace_fd = $fopen(trace_path, "w");
    if (trace_fd == 0) $fatal(1, "trace file %s cannot be opened", trace_path);
  end

  // The ring's period at fixed code falls linearly until the ring runs
  // 1 + drift times faster, and with drift_return rises back the same way,
  // so the code that holds the target moves at a steady rate.
  function automatic real drift_scale(real cycles);
    real progress;
    progress = cycles / real'(drift_cycles);
    if (drift_return != 0 && progress > 1.0) progress = 2.0 - progress;
    progress = (progress < 0.0) ? 0.0 : (progress > 1.0) ? 1.0 : progress;
    return 1.0 / (1.0 - progress * drift / (1.0 + drift));
  endfunction

  function automatic logic closed_loop(int value);
    return value == 3 || value == 4;
  endfunction

  function automatic logic allowed_band_state(int value);
    return value == 0 || value == 1 || value == 2 || value == 6;
  endfunction

  function automatic logic [31:1] thermometer(logic [4:0] value);
    logic [31:1] lines;
    for (int k = 1; k < 32; k++) lines[k] = value >= 5'(k);
    return lines;
  endfunction

  // A hop in tracking moves the band by one and the code the other way by
  // about the band step, both on one edge.
  function automatic logic band_hop(int band_now, int band_before, int code_now, int code_before);
    return (band_now == band_before - 1 && code_now - code_before > 600 && code_now - code_before < 800)
        || (band_now == band_before + 1 && code_before - code_now > 600 && code_before - code_now < 800);
  endfunction

  always @(posedge ref_clk) begin
    int  count;
    real error;

    // close the slot of the previous edge
    count = slot_count;
    error = slot_error;
    ref_index++;
    ref_last = ref_edge(ref_index);
    slot_count = next_count;
    slot_error = next_error;
    next_count = 0;
    if (reset_n) cycle++;
    if (realign_countdown > 0) realign_countdown--;
    if (realign_countdown == 0) begin
      realign_countdown = -1;
      realign_time = ref_edge(ref_index + 1) + fb_lag_on_pump * period;
      realign_requests++;
      pump_released = 1'b1;
    end

    // sample a quarter period after the edge, clear of both clock edges
    if (cycle >= 0) begin
      #(period / 4.0);
      check_cycle(count, error);
    end
  end

  task automatic check_cycle(int count, real error);
    logic exempt;
    logic hop;

    if (reg_write && reg_address == 3'd0 && reg_write_data[5]) resume_cycle = cycle;
    if (!reg_write && reg_address == 3'd6) begin
      state_before = state_previous;
      state_previous = state;
      state = int'(reg_read_data[6:4]);
    end
    if (frequency > frequency_peak) frequency_peak = frequency;

    // a removed FB edge makes the PFD slip a whole cycle, which is not judged here
    exempt = (swallow_cycle >= 0 && cycle > swallow_cycle && cycle <= swallow_cycle + 128);
    assert (!(lock && lock_previous && !exempt && count != 1)) else begin
      failures_fb++;
      $display("assertion: cycle %0d has %0d FB edges in lock", cycle - 1, count);
    end
    hop = state == 4 && band_hop(band, band_previous, code, code_previous);
    if (hop) hops++;

    // the code follows the state by a cycle, so a load is skipped by asking
    // for three samples in the same state
    assert (hop || !(state == 4 && state_previous == 4 && state_before == 4
                     && (code > code_previous + 1 || code_previous > code + 1))) else begin
      failures_code_step++;
      $display("assertion: code moved from %0d to %0d in tracking at cycle %0d", code_previous, code, cycle);
    end
    assert (band == band_previous || hop || allowed_band_state(state) || allowed_band_state(state_previous)
            || allowed_band_state(state_before) || cycle - resume_cycle <= 4) else begin
      failures_band++;
      $display("assertion: band moved from %0d to %0d in state %0d at cycle %0d", band_previous, band, state, cycle);
    end
    assert (hop || !(closed_loop(state) && closed_loop(state_previous) && closed_loop(state_before)
                     && (code > code_previous + 512 || code_previous > code + 512))) else begin
      failures_code_wrap++;
      $display("assertion: code wrapped from %0d to %0d at cycle %0d", code_previous, code, cycle);
    end
    assert (dac_unary == thermometer(code[9:5]) && dac_lsb == code[4:0]) else begin
      failures_dac++;
      $display("assertion: DAC lines %b %b against code %0d at cycle %0d", dac_unary, dac_lsb, code, cycle);
    end

    // Bias bypass: the first 190 cycles of the bias hold, and the settling
    // cycles of every band trial, trim band and hop. The state is read through
    // the register port, so two cycles of slack are allowed at each change.
    band_age = (band != band_previous) ? 0 : band_age + 1;
    state_age = (state != state_previous) ? 0 : state_age + 1;
    reset_age = (state != 0) ? 0 : reset_age + 1;
    assert (!bias_fast || (state == 0 && reset_age <= 192) || state_age <= 2
            || ((state == 1 || state == 2 || state == 4) && (band_age <= 10 || state_age <= 10))) else begin
      failures_bias_fast++;
      $display("assertion: bias_fast high in state %0d at cycle %0d", state, cycle);
    end
    assert (bias_fast || !(state == 0 && en_bias && reset_age >= 2 && reset_age <= 186)) else begin
      failures_bias_fast++;
      $display("assertion: bias_fast low in the bias hold at cycle %0d", cycle);
    end
    assert (bias_fast || band_age > 6 || !(state == 1 || state == 2 || state == 4)
            || cycle - resume_cycle <= 10) else begin
      failures_bias_fast++;
      $display("assertion: bias_fast low within the settling cycles of a band change at cycle %0d", cycle);
    end
    if (band != band_previous && state == 2 && state_previous == 2) trim_retries++;

    if (trace_fd != 0) begin
      if (count > 0)
        $fwrite(trace_fd, "%0d %.4f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f %.4f %0d\n",
                cycle - 1, ref_edge(ref_index - 1), error * 1000.0, count, code, band, pump, state,
                lock, loss_of_lock, cal_fail, en_pump, early, frequency * 1.0e-6, vprop * 1000.0, bias_fast);
      else
        $fwrite(trace_fd, "%0d %.4f nan %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f %.4f %0d\n",
                cycle - 1, ref_edge(ref_index - 1), count, code, band, pump, state,
                lock, loss_of_lock, cal_fail, en_pump, early, frequency * 1.0e-6, vprop * 1000.0, bias_fast);
    end

    if (lock && !lock_previous && lock_cycle < 0) lock_cycle = cycle;
    if (cal_fail && fail_cycle < 0) fail_cycle = cycle;
    if (lock_cycle >= 0 && swallow_delay >= 0 && cycle == lock_cycle + swallow_delay) swallow_cycle = cycle;
    if (cycle == swallow_cycle) swallow_requests++;
    if (lock_cycle >= 0 && drift_delay >= 0 && cycle == lock_cycle + drift_delay) drift_start = cycle;
    if (drift_start >= 0.0) scale = drift_scale(cycle - drift_start);

    code_previous = code;
    band_previous = band;
    lock_previous = lock;

    // stop, reading the trim result on the way out
    if (stop_cycle < 0 && (cycle >= max_cycles
        || (stop_after_lock > 0 && lock_cycle >= 0 && cycle >= lock_cycle + stop_after_lock)
        || (stop_after_fail > 0 && fail_cycle >= 0 && cycle >= fail_cycle + stop_after_fail))) begin
      stop_cycle = cycle;
      read_trim = 1'b1;
    end
    if (stop_cycle >= 0 && cycle == stop_cycle + 3) begin
      trim_result = reg_read_data;
      finish();
    end
  endtask

  task automatic finish();
    if (trace_fd != 0) $fclose(trace_fd);
    $display("result cycles %0d", stop_cycle);
    $display("result release_ns %.4f", release_time);
    $display("result lock_cycle %0d", lock_cycle);
    $display("result trim_result %0d", trim_result);
    $display("result fraction_bits %0d", fraction_bits);
    $display("result trim_retries %0d", trim_retries);
    $display("result failures_code_step %0d", failures_code_step);
    $display("result failures_band %0d", failures_band);
    $display("result failures_fb %0d", failures_fb);
    $display("result failures_code_wrap %0d", failures_code_wrap);
    $display("result failures_dac %0d", failures_dac);
    $display("result failures_bias_fast %0d", failures_bias_fast);
    $display("result hops %0d", hops);
    $display("result lost_counts %0d", lost_counts);
    $display("result late_edges %0d", late_edges);
    $display("result frequency_peak_hz %.1f", frequency_peak);
    $display("result done 1");
    $finish;
  endtask

endmodule
