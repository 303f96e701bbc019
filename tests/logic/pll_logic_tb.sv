`timescale 1ns/1ps

module pll_logic_tb;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $realtime);
    end
  endtask

  // reference and reset
  logic ref_clk = 1'b0;
  logic reset_n;

  always #10 ref_clk = ~ref_clk;

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // Feedback is the reference delayed by one period plus a lag, so a negative
  // lag puts the feedback edge ahead of the reference edge.
  logic fb_clk = 1'b0;
  real  fb_lag = 0.1;
  bit   fb_skip = 1'b0;
  bit   fb_pattern = 1'b0;
  int   pattern_step = 0;

  always @(posedge ref_clk) begin
    if (fb_pattern) begin
      fb_lag = (pattern_step == 0) ? -0.1 : 0.1;
      pattern_step = (pattern_step + 1) % 3;
    end
    if (fb_skip) begin
      fb_skip = 1'b0;
    end else begin
      fb_clk <= #(20.0 + fb_lag) 1'b1;
      fb_clk <= #(30.0 + fb_lag) 1'b0;
    end
  end

  // bang-bang detector
  logic detector_early = 1'b0;
  bit   garble = 1'b0;
  logic early_a;

  always @(posedge ref_clk) detector_early <= #0.2 fb_clk;

  assign early_a = garble ? 1'bx : detector_early;

  // default instance
  logic       resume_a = 1'b0;
  logic [9:0] code_a;
  logic [2:0] band_a;
  logic [5:0] trim_a;
  logic [1:0] sel_a;
  logic       en_bias_a, en_pump_a, en_div_a, en_out_a;
  logic       lock_a, loss_a, clamp_a;

  pll_logic dut_a (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_a), .resume (resume_a),
    .reset_n (reset_n), .code (code_a), .band (band_a), .trim (trim_a), .sel (sel_a),
    .en_bias (en_bias_a), .en_pump (en_pump_a), .en_div (en_div_a), .en_out (en_out_a),
    .lock (lock_a), .loss_of_lock (loss_a), .clamp (clamp_a)
  );

  // instance with every preset changed
  logic       resume_b = 1'b0;
  logic       early_b = 1'b0;
  logic [9:0] code_b;
  logic [2:0] band_b;
  logic [5:0] trim_b;
  logic [1:0] sel_b;
  logic       en_bias_b, en_pump_b, en_div_b, en_out_b;
  logic       lock_b, loss_b, clamp_b;

  pll_logic #(
    .PRESET_BAND (3'd3), .PRESET_ACC ((18'd700 << 8) | 18'd64), .PRESET_DSM (8'h40),
    .PRESET_TRIM (6'd13), .PRESET_SEL (2'd1), .PRESET_M (2'd3), .PRESET_K (4'd6),
    .PRESET_ENABLE (4'b1010)
  ) dut_b (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_b), .resume (resume_b),
    .reset_n (reset_n), .code (code_b), .band (band_b), .trim (trim_b), .sel (sel_b),
    .en_bias (en_bias_b), .en_pump (en_pump_b), .en_div (en_div_b), .en_out (en_out_b),
    .lock (lock_b), .loss_of_lock (loss_b), .clamp (clamp_b)
  );

  task automatic check_presets_b(input string when, input bit exact);
    check(code_b == 10'd700 || (!exact && code_b == 10'd701), {when, ": code preset"});
    check(band_b == 3'd3, {when, ": band preset"});
    check(trim_b == 6'd13, {when, ": trim preset"});
    check(sel_b == 2'd1, {when, ": select preset"});
    check({en_out_b, en_div_b, en_pump_b, en_bias_b} == 4'b1010, {when, ": enable presets"});
    check(dut_b.gain_m == 2'd3 && dut_b.gain_k == 4'd6, {when, ": gain presets"});
    check(dut_b.integral.accumulator == 20'((700 << 10) | (64 << 2)), {when, ": accumulator preset"});
    if (exact)
      check(dut_b.integral.dsm_state == 8'h40, {when, ": delta-sigma preset"});
  endtask

  // The clamp instances run in a loop model whose phase integrates the code
  // against a target, so the decision stays late with the target above code
  // 1023 and early with it below code 0.
  logic       early_top = 1'b0, early_bottom = 1'b0, resume_clamp = 1'b0;
  logic [9:0] code_top, code_bottom;
  logic       lock_top, loss_top, clamp_top, lock_bottom, loss_bottom, clamp_bottom;
  real        phase_top = 0.0, phase_bottom = 0.0;

  pll_logic #(.PRESET_ACC (18'd1021 << 8), .PRESET_M (2'd0), .PRESET_K (4'd4)) dut_top (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_top), .resume (resume_clamp),
    .reset_n (reset_n), .code (code_top), .band (), .trim (), .sel (),
    .en_bias (), .en_pump (), .en_div (), .en_out (),
    .lock (lock_top), .loss_of_lock (loss_top), .clamp (clamp_top)
  );

  pll_logic #(.PRESET_ACC (18'd2 << 8), .PRESET_M (2'd0), .PRESET_K (4'd4)) dut_bottom (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_bottom), .resume (resume_clamp),
    .reset_n (reset_n), .code (code_bottom), .band (), .trim (), .sel (),
    .en_bias (), .en_pump (), .en_div (), .en_out (),
    .lock (lock_bottom), .loss_of_lock (loss_bottom), .clamp (clamp_bottom)
  );

  always @(posedge ref_clk) begin
    if (reset_n === 1'b1) begin
      phase_top = phase_top + (real'(code_top) - 1023.5);
      phase_bottom = phase_bottom + (real'(code_bottom) + 0.5);
    end
    early_top <= #0.2 (phase_top > 0.0);
    early_bottom <= #0.2 (phase_bottom > 0.0);
  end

  // accumulator alone, for the step and the delta-sigma
  logic       load_step = 1'b0, integrate_step = 1'b0, boost_step = 1'b0, early_step = 1'b0;
  logic [1:0] m_step = 2'd0;
  logic [3:0] k_step = 4'd0;
  logic [9:0] code_step, code_dsm, code_dsm_full;
  logic       clamp_step, clamp_dsm, clamp_dsm_full;

  pll_integral unit_step (
    .ref_clk (ref_clk), .reset_n (reset_n), .load (load_step), .integrate (integrate_step),
    .boost (boost_step), .early (early_step), .gain_m (m_step), .gain_k (k_step),
    .code (code_step), .clamp (clamp_step)
  );

  pll_integral #(.PRESET_ACC ((18'd300 << 8) | 18'd77)) unit_dsm (
    .ref_clk (ref_clk), .reset_n (reset_n), .load (1'b0), .integrate (1'b0),
    .boost (1'b0), .early (1'b0), .gain_m (2'd0), .gain_k (4'd0),
    .code (code_dsm), .clamp (clamp_dsm)
  );

  pll_integral #(.PRESET_ACC ((18'd1023 << 8) | 18'd255), .PRESET_DSM (8'd200)) unit_dsm_full (
    .ref_clk (ref_clk), .reset_n (reset_n), .load (1'b0), .integrate (1'b0),
    .boost (1'b0), .early (1'b0), .gain_m (2'd0), .gain_k (4'd0),
    .code (code_dsm_full), .clamp (clamp_dsm_full)
  );

  task automatic check_step(input int m, input int k, input bit boost, input bit early,
                            input int expected);
    logic [19:0] start_value;
    int          moved;

    @(posedge ref_clk);
    load_step = 1'b1;
    integrate_step = 1'b0;
    @(posedge ref_clk);
    load_step = 1'b0;
    m_step = 2'(m);
    k_step = 4'(k);
    boost_step = boost;
    early_step = early;
    start_value = unit_step.accumulator;
    integrate_step = 1'b1;
    cycles(10);
    integrate_step = 1'b0;
    @(posedge ref_clk);
    moved = int'(unit_step.accumulator) - int'(start_value);
    check(moved == 10 * expected,
          $sformatf("step m = %0d k = %0d boost = %0d early = %0d moved %0d", m, k, boost, early,
                    moved));
  endtask

  // co-simulation wrappers: one driven like the default instance, two with
  // their inputs set at time zero as the ngspice operating point sets them
  logic [26:0] dout_follow, dout_held, dout_running;
  logic [4:0]  din_held, din_running;

  pll_logic_cosim wrapper_follow (
    .din ({reset_n, resume_a, early_a, fb_clk, ref_clk}), .dout (dout_follow)
  );

  pll_logic_cosim wrapper_held (.din (din_held), .dout (dout_held));
  pll_logic_cosim wrapper_running (.din (din_running), .dout (dout_running));

  initial begin
    din_held = 5'b00000;
    din_running = 5'b11000;
  end

  wire [26:0] dout_reset = {1'b0, 1'b0, 4'b1111, 2'd2, 6'd26, 3'd4, 10'd512};

  // unknown outputs
  bit seen_unknown = 1'b0;

  always @(posedge ref_clk) begin
    if (reset_n === 1'b1 &&
        ((^{code_a, band_a, trim_a, sel_a, en_bias_a, en_pump_a, en_div_a, en_out_a,
                    lock_a, loss_a, clamp_a, code_b, band_b, trim_b, sel_b, en_bias_b,
                    en_pump_b, en_div_b, en_out_b, lock_b, loss_b, clamp_b, code_top,
                    lock_top, loss_top, clamp_top, code_bottom, lock_bottom, loss_bottom,
                    clamp_bottom, code_step, clamp_step, code_dsm, clamp_dsm, code_dsm_full,
                    clamp_dsm_full, dout_follow,
                    dout_held, dout_running}) === 1'bx)) begin
      if (!seen_unknown)
        $display("FAIL unknown output at %0t", $realtime);
      seen_unknown = 1'b1;
    end
  end

  bit mapping_wrong = 1'b0;

  always @(posedge ref_clk) begin
    if (reset_n === 1'b1 &&
        dout_follow !== {loss_a, lock_a, en_out_a, en_div_a, en_pump_a, en_bias_a, sel_a,
                         trim_a, band_a, code_a})
      mapping_wrong = 1'b1;
  end

  // test sequence
  int          sum;
  int          waited;
  logic [9:0]  previous;
  logic [9:0]  previous_bottom;
  logic [19:0] held;
  bit          fell, rose, wrapped;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // operating point of the wrappers
    #0.0005;
    check(dout_held === dout_reset, "wrapper outputs at reset values at time zero, reset low");
    check(dout_running === dout_reset, "wrapper outputs at reset values at time zero, reset high");

    // reset
    #1 reset_n = 1'b0;
    #1;
    check(!((^{code_a, band_a, trim_a, sel_a, en_bias_a, en_pump_a, en_div_a, en_out_a,
                       lock_a, loss_a, clamp_a, dout_follow}) === 1'bx), "outputs known in reset");
    check({loss_a, lock_a, en_out_a, en_div_a, en_pump_a, en_bias_a, sel_a, trim_a, band_a,
           code_a} == dout_reset, "default reset values");
    check(dut_a.integral.accumulator == 20'(512 << 10) && dut_a.integral.dsm_state == 8'd0,
          "default accumulator reset");
    check_presets_b("reset", 1);
    cycles(3);
    @(posedge ref_clk) #3 reset_n = 1'b1;
    cycles(2);
    check(dout_running[9:0] === 10'd512 && dout_running[25:10] === dout_reset[25:10],
          "wrapper started with reset high");

    // step size
    check_step(0, 0, 0, 0, 4096);
    check_step(0, 0, 0, 1, -4096);
    check_step(3, 4, 0, 0, 448);
    check_step(2, 9, 0, 0, 12);
    check_step(2, 9, 0, 1, -12);
    check_step(1, 10, 0, 0, 5);
    check_step(3, 13, 0, 0, 7);
    check_step(2, 9, 1, 0, 96);
    check_step(0, 2, 1, 1, -4096);

    // delta-sigma average
    @(posedge ref_clk);
    sum = 0;
    wrapped = 1'b0;
    repeat (256) begin
      @(posedge ref_clk);
      sum += code_dsm;
      if (code_dsm != 10'd300 && code_dsm != 10'd301)
        wrapped = 1'b1;
    end
    check(sum == 256 * 300 + 77, $sformatf("delta-sigma sum over 256 cycles %0d", sum));
    check(!wrapped, "delta-sigma codes adjacent");
    wrapped = 1'b0;
    repeat (64) begin
      @(posedge ref_clk);
      if (code_dsm_full != 10'd1023)
        wrapped = 1'b1;
    end
    check(!wrapped && clamp_dsm_full, "delta-sigma output held at code 1023");

    // preset and resume
    cycles(10);
    check_presets_b("held before resume", 0);
    force dut_b.band = 3'd6;
    force dut_b.trim = 6'd50;
    force dut_b.sel = 2'd0;
    force dut_b.gain_m = 2'd0;
    force dut_b.gain_k = 4'd1;
    force dut_b.en_bias = 1'b1;
    force dut_b.en_pump = 1'b0;
    force dut_b.integral.accumulator = 20'd12345;
    force dut_b.integral.dsm_state = 8'd7;
    @(posedge ref_clk);
    release dut_b.band;
    release dut_b.trim;
    release dut_b.sel;
    release dut_b.gain_m;
    release dut_b.gain_k;
    release dut_b.en_bias;
    release dut_b.en_pump;
    release dut_b.integral.accumulator;
    release dut_b.integral.dsm_state;
    cycles(2);
    check(band_b == 3'd6 && dut_b.integral.accumulator == 20'd12345,
          "registers overwritten while resume is low");
    resume_b = 1'b1;
    @(posedge ref_clk);
    check_presets_b("resume", 1);
    early_b = 1'b0;
    cycles(20);
    check(dut_b.integral.accumulator == 20'((700 << 10) | (64 << 2)) + 20 * (7 << 4),
          "integration after resume");
    resume_b = 1'b0;
    cycles(2);
    held = dut_b.integral.accumulator;
    cycles(10);
    check(dut_b.integral.accumulator == held, "integrator held with resume low");
    resume_b = 1'b1;
    cycles(2);
    check(code_b == 10'd700 || code_b == 10'd701, "code reloaded by a second resume");
    resume_b = 1'b0;

    // clamp at the top, target at code 1023.5
    resume_clamp = 1'b1;
    previous = code_top;
    previous_bottom = code_bottom;
    fell = 1'b0;
    rose = 1'b0;
    waited = 0;
    repeat (200) begin
      @(posedge ref_clk);
      if (int'(code_top) + 1 < int'(previous))
        fell = 1'b1;
      if (int'(code_bottom) > int'(previous_bottom) + 1)
        rose = 1'b1;
      previous = code_top;
      previous_bottom = code_bottom;
      if (!loss_top)
        waited++;
    end
    check(!fell, "code never falls by more than one at the top clamp");
    check(code_top == 10'd1023, "code at 1023 at the top clamp");
    check(clamp_top, "clamp flag at the top");
    check(loss_top && !lock_top, "loss of lock at the top clamp");
    check(waited <= 64, $sformatf("loss of lock %0d cycles after resume at the top", waited));
    check(!rose, "code never rises by more than one at the bottom clamp");
    check(code_bottom == 10'd0, "code at 0 at the bottom clamp");
    check(clamp_bottom, "clamp flag at the bottom");
    check(loss_bottom && !lock_bottom, "loss of lock at the bottom clamp");

    // lock with a period-3 early and late pattern
    fb_pattern = 1'b1;
    cycles(3);
    resume_a = 1'b1;
    waited = 0;
    while (!lock_a && waited < 300) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_a && waited <= 256, $sformatf("lock after %0d cycles", waited));
    check(!loss_a, "no loss of lock in lock");
    cycles(200);
    check(lock_a && !loss_a, "lock held for 200 cycles");

    // missing feedback edge
    fb_skip = 1'b1;
    waited = 0;
    while (!loss_a && waited < 200) begin
      @(posedge ref_clk);
      waited++;
    end
    check(loss_a && !lock_a, $sformatf("loss of lock %0d cycles after a missing edge", waited));
    cycles(200);
    check(loss_a, "loss of lock stays set");
    check(lock_a, "lock regained with the loss flag kept");

    // restart clears the sticky flag
    resume_a = 1'b0;
    cycles(2);
    resume_a = 1'b1;
    cycles(2);
    check(!loss_a && !lock_a, "resume clears loss of lock");
    waited = 0;
    while (!lock_a && waited < 300) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_a, "lock after restart");

    // unknown decision holds the accumulator and spoils the window
    @(negedge ref_clk);
    @(posedge ref_clk);
    held = dut_a.integral.accumulator;
    garble = 1'b1;
    cycles(5);
    check(dut_a.integral.accumulator == held, "accumulator held on an unknown decision");
    check(!((^{code_a, lock_a, loss_a, clamp_a}) === 1'bx), "outputs known on an unknown decision");
    garble = 1'b0;
    cycles(70);
    check(!lock_a, "lock dropped after a window with an unknown decision");
    check(!loss_a, "an unknown decision is not a loss of lock");
    cycles(200);
    check(lock_a, "lock regained after an unknown decision");

    // whole run
    check(!seen_unknown, "no unknown output after reset");
    check(!mapping_wrong, "wrapper output order");

    if (failures == 0)
      $display("PASS checks = %0d", checks);
    else
      $display("FAIL failures = %0d checks = %0d", failures, checks);
    $finish;
  end

endmodule
