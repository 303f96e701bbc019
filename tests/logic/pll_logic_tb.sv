`timescale 1ns/1fs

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

  // register ports of the four instances: 0 fixed feedback, 1 loop model,
  // 2 and 3 the clamp cases
  logic        reg_write [4];
  logic [2:0]  reg_address [4];
  logic [31:0] reg_data [4];
  logic [31:0] reg_read [4];

  initial
    for (int i = 0; i < 4; i++) begin
      reg_write[i] = 1'b0;
      reg_address[i] = '0;
      reg_data[i] = '0;
    end

  task automatic write_register(input int unit, input logic [2:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_write[unit] = 1'b1;
    reg_address[unit] = address;
    reg_data[unit] = data;
    @(posedge ref_clk);
    #1 reg_write[unit] = 1'b0;
  endtask

  task automatic read_register(input int unit, input logic [2:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_address[unit] = address;
    #1 data = reg_read[unit];
  endtask

  // overrides then resume, with the accumulator as integer and fraction
  task automatic resume_with(input int unit, input int band, input int code, input int fraction,
                             input int dsm, input int pump, input int m, input int k);
    write_register(unit, 3'd1, 32'(band));
    write_register(unit, 3'd2, 32'((code << 12) | fraction));
    write_register(unit, 3'd3, 32'(dsm));
    write_register(unit, 3'd4, 32'(pump));
    write_register(unit, 3'd5, 32'((k << 4) | m));
    write_register(unit, 3'd0, 32'h25);
    @(posedge ref_clk);
  endtask

  // Feedback of instance 0 is the reference delayed by one period plus a lag,
  // so a negative lag puts the feedback edge ahead of the reference edge.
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

  logic detector_early = 1'b0;
  bit   garble = 1'b0;
  logic early_a;

  always @(posedge ref_clk) detector_early <= #0.2 fb_clk;

  assign early_a = garble ? 1'bx : detector_early;

  logic [9:0]  code_a;
  logic [31:1] unary_a;
  logic [4:0]  lsb_a;
  logic [2:0]  band_a;
  logic [5:0]  pump_a;
  logic [1:0]  sel_a;
  logic        en_bias_a, fast_a, en_pump_a, en_div_a, en_out_a, lock_a, loss_a, fail_a;

  pll_logic dut_a (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_a), .reset_n (reset_n),
    .reg_write (reg_write[0]), .reg_address (reg_address[0]), .reg_write_data (reg_data[0]),
    .reg_read_data (reg_read[0]), .code (code_a), .dac_unary (unary_a), .dac_lsb (lsb_a),
    .band (band_a), .pump (pump_a), .sel (sel_a), .en_bias (en_bias_a), .bias_fast (fast_a),
    .en_pump (en_pump_a), .en_div (en_div_a), .en_out (en_out_a),
    .lock (lock_a), .loss_of_lock (loss_a), .cal_fail (fail_a)
  );

  // Loop model of instance 1: ring frequency from band, DAC code and a
  // proportional term in the time error, scaled by the pump units, divided
  // by N into feedback; the detector is the feedback level at the reference edge.
  real  model_base = 741.0e6;
  real  model_band_step = 75.0e6;
  real  model_lsb = 110.0e3;
  real  model_gain = 1.26e16;
  real  model_error = 0.0;
  logic fb_loop = 1'b0;
  logic early_loop = 1'b0;
  logic [9:0]  code_l;
  logic [31:1] unary_l;
  logic [4:0]  lsb_l;
  logic [2:0]  band_l;
  logic [5:0]  pump_l;
  logic [1:0]  sel_l;
  logic        en_bias_l, fast_l, en_pump_l, en_div_l, en_out_l, lock_l, loss_l, fail_l;

  function automatic real ring_hz();
    real frequency;
    frequency = model_base + model_band_step * band_l + model_lsb * (real'(code_l) - 512.0);
    if (en_pump_l)
      frequency += model_gain * model_error * 1.0e-9 * (8.0 + pump_l) / 27.0;
    return frequency;
  endfunction

  function automatic int divide_ratio();
    return (sel_l == 2'd0) ? 16 : (sel_l == 2'd1) ? 18 : 20;
  endfunction

  initial begin
    real half;
    #0.5;
    forever begin
      half = 0.5e9 * divide_ratio() / ring_hz();
      #(half) fb_loop = 1'b1;
      model_error = $realtime - (10.0 + 20.0 * $floor(($realtime - 10.0) / 20.0 + 0.5));
      #(half) fb_loop = 1'b0;
    end
  end

  always @(posedge ref_clk) early_loop <= #0.2 fb_loop;

  pll_logic dut_loop (
    .ref_clk (ref_clk), .fb_clk (fb_loop), .early (early_loop), .reset_n (reset_n),
    .reg_write (reg_write[1]), .reg_address (reg_address[1]), .reg_write_data (reg_data[1]),
    .reg_read_data (reg_read[1]), .code (code_l), .dac_unary (unary_l), .dac_lsb (lsb_l),
    .band (band_l), .pump (pump_l), .sel (sel_l), .en_bias (en_bias_l), .bias_fast (fast_l),
    .en_pump (en_pump_l), .en_div (en_div_l), .en_out (en_out_l),
    .lock (lock_l), .loss_of_lock (loss_l), .cal_fail (fail_l)
  );

  // The clamp instances run in a loop model whose phase integrates the code
  // against a target, so the decision stays late with the target above code
  // 1023 and early with it below code 0.
  logic       early_top = 1'b0, early_bottom = 1'b0;
  logic [9:0] code_top, code_bottom;
  logic       lock_top, loss_top, lock_bottom, loss_bottom;
  real        phase_top = 0.0, phase_bottom = 0.0;
  bit         clamp_model = 1'b0;

  pll_logic dut_top (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_top), .reset_n (reset_n),
    .reg_write (reg_write[2]), .reg_address (reg_address[2]), .reg_write_data (reg_data[2]),
    .reg_read_data (reg_read[2]), .code (code_top), .dac_unary (), .dac_lsb (), .band (),
    .pump (), .sel (), .en_bias (), .bias_fast (), .en_pump (), .en_div (), .en_out (),
    .lock (lock_top), .loss_of_lock (loss_top), .cal_fail ()
  );

  pll_logic dut_bottom (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early_bottom), .reset_n (reset_n),
    .reg_write (reg_write[3]), .reg_address (reg_address[3]), .reg_write_data (reg_data[3]),
    .reg_read_data (reg_read[3]), .code (code_bottom), .dac_unary (), .dac_lsb (), .band (),
    .pump (), .sel (), .en_bias (), .bias_fast (), .en_pump (), .en_div (), .en_out (),
    .lock (lock_bottom), .loss_of_lock (loss_bottom), .cal_fail ()
  );

  always @(posedge ref_clk) begin
    if (clamp_model) begin
      phase_top = phase_top + (real'(code_top) - 1023.5);
      phase_bottom = phase_bottom + (real'(code_bottom) + 0.5);
    end
    early_top <= #0.2 (phase_top > 0.0);
    early_bottom <= #0.2 (phase_bottom > 0.0);
  end

  // accumulator alone, for the step and the delta-sigma
  logic        load_step = 1'b0, integrate_step = 1'b0, boost_step = 1'b0, early_step = 1'b0;
  logic [1:0]  m_step = 2'd0;
  logic [3:0]  k_step = 4'd0;
  logic [21:0] value_step = 22'(512 << 12);
  logic [11:0] dsm_step = '0;
  logic [9:0]  code_step;
  logic [31:1] unary_step;
  logic        clamp_step;

  pll_integral unit_step (
    .ref_clk (ref_clk), .reset_n (reset_n), .load (load_step), .load_accumulator (value_step),
    .load_dsm (dsm_step), .integrate (integrate_step), .boost (boost_step), .early (early_step),
    .gain_m (m_step), .gain_k (k_step), .hop_up (1'b0), .hop_down (1'b0), .code (code_step),
    .dac_unary (unary_step), .clamp (clamp_step)
  );

  task automatic check_step(input int m, input int k, input bit boost, input bit early,
                            input int expected);
    logic [21:0] start_value;
    int          moved;

    @(posedge ref_clk);
    value_step = 22'(512 << 12);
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

  task automatic load_step_value(input int value, input int dsm);
    @(posedge ref_clk);
    value_step = 22'(value);
    dsm_step = 12'(dsm);
    integrate_step = 1'b0;
    load_step = 1'b1;
    @(posedge ref_clk);
    load_step = 1'b0;
  endtask

  // trim arithmetic alone
  logic        trim_start = 1'b0;
  logic [1:0]  trim_ratio = 2'd2;
  logic [11:0] trim_low_count = '0, trim_high_count = '0;
  logic        trim_done, trim_preset_low, trim_preset_high, trim_gain_fail, trim_pump_fail;
  logic [1:0]  trim_m;
  logic [3:0]  trim_k;
  logic [5:0]  trim_pump;
  logic [9:0]  trim_preset;

  pll_trim unit_trim (
    .ref_clk (ref_clk), .reset_n (reset_n), .start (trim_start), .ratio (trim_ratio),
    .count_low (trim_low_count), .count_high (trim_high_count), .done (trim_done),
    .gain_m (trim_m), .gain_k (trim_k), .pump_code (trim_pump), .preset (trim_preset),
    .preset_low (trim_preset_low), .preset_high (trim_preset_high),
    .gain_fail (trim_gain_fail), .pump_fail (trim_pump_fail)
  );

  // Pump units come from the formula in real arithmetic with the trim's own
  // scale, so a new constant needs no new answers here.
  function automatic int pump_units(input int difference, input int m, input int k);
    real scale;
    scale = real'(unit_trim.PUMP_SCALE_MILLI) / 1000.0;
    return $rtoi(scale * $sqrt((4.0 + m) * 959.0 / (2.0 ** k * difference)) + 0.5);
  endfunction

  // clamp of 8 to 71 units, failing beyond 6 and 88
  function automatic int pump_code_for(input int units);
    return units < 8 ? 0 : units > 71 ? 63 : units - 8;
  endfunction

  function automatic bit pump_out_of_range(input int units);
    return units < 6 || units > 88;
  endfunction

  // m, k and the preset are known answers, and pump_fail names the side of
  // the clamp that the case is meant to exercise
  task automatic check_trim(input int low, input int high, input int ratio, input string label,
                            input int m, input int k, input int preset,
                            input bit low_flag, input bit high_flag, input bit gain_fail,
                            input bit pump_fail);
    int waited;
    int units;

    @(posedge ref_clk);
    trim_low_count = 12'(low);
    trim_high_count = 12'(high);
    trim_ratio = 2'(ratio);
    trim_start = 1'b1;
    @(posedge ref_clk);
    trim_start = 1'b0;
    waited = 0;
    while (!trim_done && waited < 200) begin
      @(posedge ref_clk);
      waited++;
    end
    @(posedge ref_clk);
    check(trim_gain_fail == gain_fail, {label, ": gain failure flag"});
    if (!gain_fail) begin
      check(trim_m == 2'(m) && trim_k == 4'(k),
            $sformatf("%s: integral gain m = %0d k = %0d", label, trim_m, trim_k));
      units = pump_units(high - low, m, k);
      check(pump_out_of_range(units) == pump_fail,
            $sformatf("%s: request of %0d units on the intended side of the clamp", label, units));
      check(trim_pump_fail == pump_out_of_range(units), {label, ": pump failure flag"});
      check(trim_pump == 6'(pump_code_for(units)),
            $sformatf("%s: pump code %0d for %0d units", label, trim_pump, units));
      check(trim_preset_low == low_flag && trim_preset_high == high_flag,
            {label, ": preset window"});
      if (!low_flag && !high_flag)
        check(trim_preset == 10'(preset), $sformatf("%s: preset %0d", label, trim_preset));
    end
  endtask

  // co-simulation wrappers: one driven like instance 0, two with their inputs
  // set at time zero as the ngspice operating point sets them
  logic [63:0] dout_follow, dout_held, dout_running, dout_manual, dout_clock_high;
  logic [4:0]  din_held, din_running, din_manual, din_clock_high;
  logic        resume_follow = 1'b0;

  pll_logic_cosim #(
    .PRESET_BAND (3'd3), .PRESET_ACC ((18'd700 << 8) | 18'd64), .PRESET_DSM (8'h40),
    .PRESET_TRIM (6'd13), .PRESET_SEL (2'd1), .PRESET_M (2'd3), .PRESET_K (4'd6)
  ) wrapper_follow (
    .din ({reset_n, resume_follow, early_a, fb_clk, ref_clk}), .dout (dout_follow[26:0]),
    .dout_high (dout_follow[63:58]), .dout_middle (dout_follow[57:27])
  );

  pll_logic_cosim wrapper_held (
    .din (din_held), .dout (dout_held[26:0]), .dout_high (dout_held[63:58]),
    .dout_middle (dout_held[57:27])
  );
  pll_logic_cosim #(.PRESET_BAND (3'd5), .PRESET_ACC ((18'd600 << 8) | 18'd128), .PRESET_TRIM (6'd30))
    wrapper_running (.din (din_running), .dout (dout_running[26:0]), .dout_high (dout_running[63:58]),
                     .dout_middle (dout_running[57:27]));
  pll_logic_cosim #(.PRESET_BAND (3'd1), .PRESET_ACC (18'd90 << 8), .PRESET_TRIM (6'd7))
    wrapper_clock_high (.din (din_clock_high), .dout (dout_clock_high[26:0]),
                        .dout_high (dout_clock_high[63:58]), .dout_middle (dout_clock_high[57:27]));
  pll_logic_cosim #(.PRESET_BAND (3'd5), .PRESET_ACC (18'd300 << 8), .PRESET_TRIM (6'd40))
    wrapper_manual (.din (din_manual), .dout (dout_manual[26:0]), .dout_high (dout_manual[63:58]),
                    .dout_middle (dout_manual[57:27]));

  initial begin
    din_held = 5'b00000;
    din_running = 5'b11000;
    din_manual = 5'b10000;
    din_clock_high = 5'b00000;
    #0.1 din_clock_high = 5'b11001;
  end

  wire [63:0] dout_reset = {1'b1, 5'd0, {15'h0000, 16'hffff}, 1'b0, 1'b0, 4'b0000, 2'd2, 6'd26, 3'd4,
                            10'd512};

  // unknown outputs
  bit seen_unknown = 1'b0;

  always @(posedge ref_clk) begin
    if (reset_n === 1'b1 &&
        ((^{code_a, band_a, pump_a, sel_a, en_bias_a, en_pump_a, en_div_a, en_out_a, lock_a,
            loss_a, fail_a, reg_read[0], code_l, band_l, pump_l, sel_l, en_bias_l, en_pump_l,
            en_div_l, en_out_l, lock_l, loss_l, fail_l, reg_read[1], code_top, lock_top,
            loss_top, code_bottom, lock_bottom, loss_bottom, code_step, clamp_step,
            dout_follow, dout_held, dout_running, dout_manual, dout_clock_high}) === 1'bx)) begin
      if (!seen_unknown)
        $display("FAIL unknown output at %0t", $realtime);
      seen_unknown = 1'b1;
    end
  end

  bit mapping_wrong = 1'b0;

  always @(posedge ref_clk) begin
    if (reset_n === 1'b1 &&
        dout_follow !== {wrapper_follow.logic_core.bias_fast, wrapper_follow.logic_core.dac_lsb,
                         wrapper_follow.logic_core.dac_unary,
                         wrapper_follow.logic_core.loss_of_lock, wrapper_follow.logic_core.lock,
                         wrapper_follow.logic_core.en_out, wrapper_follow.logic_core.en_div,
                         wrapper_follow.logic_core.en_pump, wrapper_follow.logic_core.en_bias,
                         wrapper_follow.logic_core.sel, wrapper_follow.logic_core.pump,
                         wrapper_follow.logic_core.band, wrapper_follow.logic_core.code})
      mapping_wrong = 1'b1;
  end

  // DAC lines against the code, a quarter period after every update
  function automatic logic [31:1] thermometer(input logic [4:0] value);
    logic [31:1] lines;
    for (int k = 1; k < 32; k++)
      lines[k] = value >= 5'(k);
    return lines;
  endfunction

  bit decode_wrong = 1'b0;

  always @(negedge ref_clk) begin
    #5;
    if (reset_n === 1'b1 &&
        (unary_a !== thermometer(code_a[9:5]) || lsb_a !== code_a[4:0] ||
         unary_l !== thermometer(code_l[9:5]) || lsb_l !== code_l[4:0] ||
         unary_step !== thermometer(code_step[9:5])))
      decode_wrong = 1'b1;
  end

  // bias bypass of the loop model in its own cold start
  int fast_hold = 0;
  int fast_search = 0;

  always @(negedge ref_clk) begin
    #5;
    if (dut_loop.sequencer.state == 3'd0 && en_bias_l && fast_l)
      fast_hold++;
    if (dut_loop.sequencer.state == 3'd1 && fast_l)
      fast_search++;
  end

  // band trials of the loop model
  int trial_bands [$];
  logic [2:0] band_seen = 3'd4;
  logic [2:0] state_seen;

  always @(negedge ref_clk) begin
    if (dut_loop.sequencer.state == 3'd1 && dut_loop.sequencer.timer == 10'd8)
      trial_bands.push_back(int'(band_l));
  end

  task automatic wait_state(input int state, input int limit, output int waited);
    waited = 0;
    while (int'(dut_loop.sequencer.state) != state && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  // test sequence
  int          sum;
  int          waited;
  int          largest_gap;
  int          units;
  logic [9:0]  previous;
  logic [9:0]  previous_bottom;
  logic [21:0] held;
  logic [31:0] value;
  bit          fell, rose, wrapped, top_reached, bottom_reached;
  real         error_sum;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // operating point of the wrappers
    #0.0005;
    check(dout_held === dout_reset, "wrapper outputs at reset values at time zero, reset low");
    check(dout_running === dout_reset, "wrapper outputs at reset values at time zero, reset high");
    #0.05;
    check(dout_held === dout_reset, "wrapper with reset held low keeps its reset values");
    check(dout_running[9:0] == 10'd600 && dout_running[12:10] == 3'd5 &&
          dout_running[18:13] == 6'd30 && dout_running[24:21] == 4'b1111 &&
          wrapper_running.logic_core.integral.accumulator == 22'((600 << 12) | (128 << 4)),
          "wrapper resumed from its presets within 50 ps");
    check(dout_manual[9:0] == 10'd300 && dout_manual[12:10] == 3'd5 &&
          dout_manual[18:13] == 6'd40 && dout_manual[22] == 1'b0 && dout_manual[21] == 1'b1,
          "wrapper in manual at its presets within 50 ps, pump off");

    #0.1;
    check(dout_clock_high[9:0] == 10'd90 && dout_clock_high[12:10] == 3'd1 &&
          dout_clock_high[18:13] == 6'd7 && dout_clock_high[24:21] == 4'b1111 &&
          wrapper_clock_high.logic_core.sequencer.state == 3'd4,
          "wrapper resumed with the reference high when its reset rose");

    // reset
    #1 reset_n = 1'b0;
    #1;
    check(!((^{code_a, band_a, pump_a, sel_a, en_bias_a, en_pump_a, en_div_a, en_out_a,
                lock_a, loss_a, fail_a, dout_follow}) === 1'bx), "outputs known in reset");
    check({fast_a, lsb_a, unary_a, loss_a, lock_a, en_out_a, en_div_a, en_pump_a, en_bias_a, sel_a,
           pump_a, band_a, code_a} == dout_reset, "reset values");
    check(dut_a.integral.accumulator == 22'(512 << 12) && dut_a.integral.dsm_state == 12'd0,
          "accumulator reset");
    cycles(3);
    @(posedge ref_clk) #3 reset_n = 1'b1;
    cycles(2);
    check(en_bias_a && en_div_a && en_out_a && !en_pump_a, "bias, divider and output on after reset");
    check(dout_follow[9:0] == 10'd700 && dout_follow[12:10] == 3'd3 && dout_follow[18:13] == 6'd13
          && dout_follow[20:19] == 2'd1 && dout_follow[22] == 1'b0,
          "wrapper in manual after reset_n rises with resume low");
    check(wrapper_follow.logic_core.integral.accumulator == 22'((700 << 12) | (64 << 4)) &&
          wrapper_follow.logic_core.registers.dsm_override == 12'h400,
          "wrapper aligns the 10.8 accumulator and the delta-sigma state");
    check(wrapper_follow.logic_core.sequencer.gain_m == 2'd3 &&
          wrapper_follow.logic_core.sequencer.gain_k == 4'd6, "wrapper writes the integral gain");

    // registers
    read_register(0, 3'd0, value);
    check(value == 32'h5, $sformatf("control reset value %h", value));
    read_register(0, 3'd6, value);
    check(value[6:4] == 3'd0 && value[2:0] == 3'b000, $sformatf("status in reset %h", value));
    write_register(0, 3'd1, 32'hffff_fffe);
    write_register(0, 3'd2, 32'hffff_ffff);
    write_register(0, 3'd3, 32'hffff_fff5);
    write_register(0, 3'd4, 32'hffff_ffea);
    write_register(0, 3'd5, 32'hffff_ff7d);
    read_register(0, 3'd1, value);
    check(value == 32'h6, $sformatf("band override reads %h", value));
    read_register(0, 3'd2, value);
    check(value == 32'h3f_ffff, $sformatf("code override reads %h", value));
    read_register(0, 3'd3, value);
    check(value == 32'hff5, $sformatf("delta-sigma override reads %h", value));
    read_register(0, 3'd4, value);
    check(value == 32'h2a, $sformatf("pump override reads %h", value));
    read_register(0, 3'd5, value);
    check(value == 32'h71, $sformatf("gain override reads %h", value));
    write_register(0, 3'd6, 32'hffff_ffff);
    read_register(0, 3'd6, value);
    check(value[2:0] == 3'b000, "status ignores writes");
    write_register(0, 3'd0, 32'h2);
    cycles(1);
    check(!en_bias_a && !en_div_a && !en_out_a && !en_pump_a && sel_a == 2'd1,
          "enable low turns the bias off, ratio 1 drives SEL");
    read_register(0, 3'd6, value);
    check(value[6:4] == 3'd0, "enable low holds reset");
    write_register(0, 3'd0, 32'h15);
    cycles(2);
    check(band_a == 3'd6 && pump_a == 6'd42 && code_a == 10'd1023 && !en_pump_a && en_bias_a,
          "manual drives the overrides with the pump off");
    check(!fast_a && unary_a == '1 && lsb_a == 5'd31, "manual: no bias bypass, every DAC line on");
    read_register(0, 3'd6, value);
    check(value[6:4] == 3'd6, "manual state");
    resume_with(0, 2, 300, 77 << 4, 0, 13, 1, 7);
    write_register(0, 3'd0, 32'h15);
    cycles(3);
    sum = 0;
    wrapped = 1'b0;
    repeat (256) begin
      @(posedge ref_clk);
      sum += code_a;
      if (code_a != 10'd300 && code_a != 10'd301)
        wrapped = 1'b1;
    end
    check(sum == 256 * 300 + 77, $sformatf("manual delta-sigma sum over 256 cycles %0d", sum));
    check(!wrapped && band_a == 3'd2 && pump_a == 6'd13, "manual codes adjacent, overrides held");
    read_register(0, 3'd0, value);
    check(value == 32'h15, "restart and resume read back cleared");
    write_register(0, 3'd0, 32'h5);
    cycles(2);
    read_register(0, 3'd6, value);
    check(value[6:4] == 3'd0, "leaving manual starts from reset");

    // step size, in units of 2^-12
    check_step(0, 0, 0, 0, 16384);
    check_step(0, 0, 0, 1, -16384);
    check_step(3, 4, 0, 0, 1792);
    check_step(2, 9, 0, 0, 48);
    check_step(2, 9, 0, 1, -48);
    check_step(1, 10, 0, 0, 20);
    check_step(3, 11, 0, 0, 14);
    check_step(3, 12, 0, 0, 7);
    check_step(3, 13, 0, 0, 7);
    check_step(2, 9, 1, 0, 384);
    check_step(0, 2, 1, 1, -16384);

    // delta-sigma average and the clamp at code 1023
    load_step_value((300 << 12) | (77 << 4), 0);
    sum = 0;
    wrapped = 1'b0;
    repeat (256) begin
      @(posedge ref_clk);
      sum += code_step;
      if (code_step != 10'd300 && code_step != 10'd301)
        wrapped = 1'b1;
    end
    check(sum == 256 * 300 + 77, $sformatf("delta-sigma sum over 256 cycles %0d", sum));
    check(!wrapped, "delta-sigma codes adjacent");
    load_step_value((1023 << 12) | 4095, 3200);
    wrapped = 1'b0;
    repeat (64) begin
      @(posedge ref_clk);
      if (code_step != 10'd1023)
        wrapped = 1'b1;
    end
    check(!wrapped && clamp_step, "delta-sigma output held at code 1023");

    // trim arithmetic on known count pairs
    check_trim(485, 539, 2, "110 kHz, N = 20", 2, 9, 512, 0, 0, 0, 0);
    check_trim(503, 528, 0, "41 kHz, N = 16", 0, 7, 377, 0, 0, 0, 0);
    check_trim(499, 521, 1, "41 kHz, N = 18", 0, 7, 599, 0, 0, 0, 0);
    check_trim(507, 527, 2, "41 kHz, N = 20", 0, 7, 272, 0, 0, 0, 0);
    check_trim(407, 558, 0, "245 kHz, N = 16", 1, 10, 699, 0, 0, 0, 0);
    check_trim(452, 586, 1, "245 kHz, N = 18", 1, 10, 461, 0, 0, 0, 0);
    check_trim(491, 611, 2, "245 kHz, N = 20", 1, 10, 200, 0, 0, 0, 0);
    check_trim(493, 532, 2, "80 kHz, N = 20", 0, 8, 499, 0, 0, 0, 0);
    check_trim(504, 522, 2, "37 kHz, N = 20, clamped to code 63", 1, 7, 458, 0, 0, 0, 0);
    check_trim(505, 518, 2, "26 kHz, N = 20, beyond the clamp", 2, 7, 548, 0, 0, 0, 1);
    check_trim(400, 600, 2, "407 kHz, N = 20, clamped to code 0", 3, 11, 569, 0, 0, 0, 0);
    check_trim(400, 700, 2, "611 kHz, N = 20, beyond the clamp", 0, 11, 390, 0, 0, 0, 1);
    check_trim(455, 515, 1, "preset above the window", 2, 9, 0, 0, 1, 0, 0);
    check_trim(510, 578, 0, "preset below the window", 2, 9, 0, 1, 0, 0, 0);
    check_trim(530, 600, 2, "count above target at code 32", 1, 9, 0, 1, 0, 0, 0);
    check_trim(520, 520, 2, "no gain", 0, 0, 0, 0, 0, 1, 0);
    check_trim(540, 500, 2, "negative gain", 0, 0, 0, 0, 0, 1, 0);

    // cold start of the loop model: band search, trim, acquisition and lock
    write_register(1, 3'd0, 32'hd);
    fast_hold = 0;
    fast_search = 0;
    wait_state(1, 200, waited);
    check(fast_hold == 190, $sformatf("bias bypass for %0d cycles of the bias hold", fast_hold));
    trial_bands.delete();
    wait_state(2, 1000, waited);
    check(trial_bands.size() == 3 && trial_bands[0] == 4 && trial_bands[1] == 2 &&
          trial_bands[2] == 3, "band trials 4, 2, 3");
    check(band_l == 3'd3, $sformatf("band search kept band %0d", band_l));
    check(fast_search == 27, $sformatf("bias bypass for %0d cycles of the three band trials", fast_search));
    wait_state(3, 3000, waited);
    check(dut_loop.sequencer.state == 3'd3 && band_l == 3'd3 && !fail_l,
          "trim reaches acquisition without a retry");
    check(!fast_l, "no bias bypass in acquisition");
    read_register(1, 3'd7, value);
    check(value[9:8] == 2'd2 && value[15:12] == 4'd9 && value[18:16] == 3'd3 &&
          value[31:20] >= 12'd801 && value[31:20] <= 12'd841,
          $sformatf("trim result %h: m = 2, k = 9, band 3, preset within 20 of 821", value));
    units = pump_units(int'(dut_loop.trim.gain), 2, 9);
    check(dut_loop.trim.gain >= 10'd53 && dut_loop.trim.gain <= 10'd55 &&
          value[5:0] == 6'(pump_code_for(units)),
          $sformatf("trim pump code %0d for a gain of %0d over the span, %0d units", value[5:0],
                    dut_loop.trim.gain, units));
    check(en_pump_l && dut_loop.sequencer.boost, "pump on and gain raised in acquisition");
    wait_state(4, 1000, waited);
    check(dut_loop.sequencer.state == 3'd4, $sformatf("acquisition ends after %0d cycles", waited));
    waited = 0;
    while (!lock_l && waited < 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && !loss_l && !fail_l, $sformatf("model locked %0d cycles into tracking", waited));
    check(!fast_l, "no bias bypass in tracking");
    error_sum = 0.0;
    repeat (100) begin
      @(posedge fb_loop);
      #0.001 error_sum += model_error < 0.0 ? -model_error : model_error;
    end
    check(error_sum / 100.0 < 0.05, $sformatf("model time error %0.1f ps on average",
                                              error_sum * 10.0));
    read_register(1, 3'd6, value);
    check(value[6:4] == 3'd4 && value[0] && !value[1] && !value[2], "status locked in tracking");

    // target 0.55 of a DAC span above band 3 at mid-code: one retry to band 4
    model_base = 1.0e9 - 0.55 * 1023.0 * model_lsb - 3.0 * model_band_step;
    write_register(1, 3'd0, 32'hd);
    wait_state(1, 200, waited);
    wait_state(3, 5000, waited);
    check(dut_loop.sequencer.state == 3'd3 && band_l == 3'd4 && !fail_l &&
          dut_loop.sequencer.retried, $sformatf("retry moves to band %0d", band_l));
    waited = 0;
    while (!lock_l && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && !fail_l, "locked after a retry");

    // target 0.55 of a span below band 3 at N = 16: retry to band 2
    model_base = 800.0e6 + 0.55 * 1023.0 * model_lsb - 3.0 * model_band_step;
    write_register(1, 3'd0, 32'h9);
    wait_state(1, 200, waited);
    wait_state(3, 5000, waited);
    check(dut_loop.sequencer.state == 3'd3 && band_l == 3'd2 && !fail_l && sel_l == 2'd0,
          $sformatf("N = 16: retry moves to band %0d", band_l));
    waited = 0;
    while (!lock_l && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && !fail_l, "N = 16 locked after a retry");

    // target 0.55 of a span above band 5 at N = 18: retry to band 6
    model_base = 900.0e6 - 0.55 * 1023.0 * model_lsb - 5.0 * model_band_step;
    write_register(1, 3'd0, 32'hb);
    wait_state(1, 200, waited);
    wait_state(3, 5000, waited);
    check(dut_loop.sequencer.state == 3'd3 && band_l == 3'd6 && !fail_l && sel_l == 2'd1,
          $sformatf("N = 18: retry moves to band %0d", band_l));
    waited = 0;
    while (!lock_l && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && !fail_l, "N = 18 locked after a retry");

    // bands further apart than the DAC span, so the retry misses as well
    model_lsb = 60.0e3;
    model_base = 735.0e6;
    write_register(1, 3'd0, 32'hd);
    wait_state(1, 200, waited);
    wait_state(5, 5000, waited);
    check(fail_l && dut_loop.sequencer.state == 3'd5 && dut_loop.sequencer.retried &&
          band_l == 3'd4 && !en_pump_l, "calibration fails when the retry misses");
    model_lsb = 110.0e3;

    // a ring too slow for the target even at band 7
    model_base = 400.0e6;
    write_register(1, 3'd0, 32'hd);
    wait_state(1, 200, waited);
    wait_state(5, 5000, waited);
    check(fail_l && dut_loop.sequencer.state == 3'd5 && !en_pump_l && band_l == 3'd7,
          "calibration fails above band 7 with the loop open");
    read_register(1, 3'd6, value);
    check(value[2] && value[6:4] == 3'd5, "status shows the failure");

    // loss of lock of the model restarts the band search
    model_base = 741.0e6;
    write_register(1, 3'd0, 32'hd);
    waited = 0;
    while (!lock_l && waited < 4000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && !fail_l, "locked again after restart");
    model_base = 741.0e6 + 200.0e6;
    wait_state(1, 300, waited);
    check(loss_l && dut_loop.sequencer.state == 3'd1, "a frequency jump is a loss of lock and restarts the search");
    waited = 0;
    while (!lock_l && waited < 4000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_l && loss_l && band_l == 3'd1, $sformatf("relocked in band %0d with the loss flag kept", band_l));

    // clamp at the top, target at code 1023.5, and at the bottom
    resume_with(2, 7, 1021, 0, 0, 26, 0, 4);
    resume_with(3, 0, 2, 0, 0, 26, 0, 4);
    clamp_model = 1'b1;
    previous = code_top;
    previous_bottom = code_bottom;
    fell = 1'b0;
    rose = 1'b0;
    top_reached = 1'b0;
    bottom_reached = 1'b0;
    waited = 0;
    while (!(loss_top && loss_bottom) && waited < 200) begin
      @(posedge ref_clk);
      if (!loss_top) begin
        if (int'(code_top) + 1 < int'(previous))
          fell = 1'b1;
        top_reached |= code_top == 10'd1023;
      end
      if (!loss_bottom) begin
        if (int'(code_bottom) > int'(previous_bottom) + 1)
          rose = 1'b1;
        bottom_reached |= code_bottom == 10'd0;
      end
      previous = code_top;
      previous_bottom = code_bottom;
      waited++;
    end
    check(!fell && top_reached, "code reaches 1023 and never falls by more than one at the top clamp");
    check(loss_top && !lock_top && waited <= 64,
          $sformatf("loss of lock %0d cycles after resume at the top", waited));
    check(!rose && bottom_reached, "code reaches 0 and never rises by more than one at the bottom clamp");
    check(loss_bottom && !lock_bottom, "loss of lock at the bottom clamp");
    cycles(2);
    check(dut_top.sequencer.state == 3'd1 && dut_bottom.sequencer.state == 3'd1,
          "clamp restarts the band search");
    clamp_model = 1'b0;

    // lock with a period-3 early and late pattern
    fb_pattern = 1'b1;
    cycles(3);
    resume_with(0, 4, 512, 0, 0, 26, 2, 9);
    check(en_pump_a && dut_a.sequencer.state == 3'd4 && !loss_a, "resume starts tracking with the pump on");
    waited = 0;
    while (!lock_a && waited < 300) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_a && waited <= 256, $sformatf("lock after %0d cycles", waited));
    check(!loss_a, "no loss of lock in lock");
    cycles(200);
    check(lock_a && !loss_a, "lock held for 200 cycles");

    // unknown decision holds the accumulator and spoils the window
    @(negedge ref_clk);
    @(posedge ref_clk);
    held = dut_a.integral.accumulator;
    garble = 1'b1;
    cycles(5);
    check(dut_a.integral.accumulator == held, "accumulator held on an unknown decision");
    check(!((^{code_a, lock_a, loss_a, dut_a.sequencer.state}) === 1'bx),
          "outputs known on an unknown decision");
    garble = 1'b0;
    cycles(70);
    check(!lock_a, "lock dropped after a window with an unknown decision");
    check(!loss_a, "an unknown decision is not a loss of lock");
    cycles(200);
    check(lock_a, "lock regained after an unknown decision");

    // missing feedback edge
    fb_skip = 1'b1;
    waited = 0;
    while (!loss_a && waited < 200) begin
      @(posedge ref_clk);
      waited++;
    end
    check(loss_a && !lock_a, $sformatf("loss of lock %0d cycles after a missing edge", waited));
    cycles(2);
    check(dut_a.sequencer.state == 3'd1, "loss of lock restarts the band search");
    cycles(200);
    check(loss_a, "loss of lock stays set");

    // resume clears the sticky flag
    resume_with(0, 4, 512, 0, 0, 26, 2, 9);
    check(!loss_a && !lock_a, "resume clears loss of lock");
    waited = 0;
    while (!lock_a && waited < 300) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock_a, "lock after resume");

    // restart clears it as well
    fb_skip = 1'b1;
    cycles(150);
    check(loss_a, "loss of lock set again");
    write_register(0, 3'd0, 32'h0d);
    cycles(1);
    check(!loss_a && dut_a.sequencer.state == 3'd0, "restart clears loss of lock and starts from reset");

    // band hops near either end of the code range, none beyond bands 0 and 7
    fb_pattern = 1'b1;
    resume_with(0, 4, 20, 0, 0, 26, 2, 9);
    cycles(3);
    check(band_a == 3'd3 && code_a >= 10'd714 && code_a <= 10'd716 && fast_a,
          $sformatf("hop down to band %0d, code %0d, with the bias bypass", band_a, code_a));
    cycles(10);
    check(band_a == 3'd3 && !fast_a && dut_a.sequencer.state == 3'd4,
          "bias bypass ends after the hop's settling cycles");
    resume_with(0, 2, 1000, 0, 0, 26, 2, 9);
    cycles(3);
    check(band_a == 3'd3 && code_a >= 10'd304 && code_a <= 10'd306 && fast_a,
          $sformatf("hop up to band %0d, code %0d, with the bias bypass", band_a, code_a));
    resume_with(0, 0, 20, 0, 0, 26, 2, 9);
    cycles(20);
    check(band_a == 3'd0 && code_a < 10'd32 && !fast_a, "no hop below band 0");
    resume_with(0, 7, 1000, 0, 0, 26, 2, 9);
    cycles(20);
    check(band_a == 3'd7 && code_a > 10'd990 && !fast_a, "no hop above band 7");
    fb_pattern = 1'b0;
    fb_lag = 0.1;

    // the resume input of the wrapper reloads its presets
    resume_follow = 1'b1;
    #0.1;
    cycles(1);
    check(dout_follow[22] && dout_follow[9:0] >= 10'd699 && dout_follow[9:0] <= 10'd701 &&
          wrapper_follow.logic_core.sequencer.state == 3'd4, "wrapper resumes on its resume input");
    cycles(140);
    check(!dout_follow[26] && dout_follow[22], "no loss of lock in the wrapper's first windows after resume");

    // whole run
    check(!seen_unknown, "no unknown output after reset");
    check(!mapping_wrong, "wrapper output order");
    check(!decode_wrong, "DAC lines follow the code");

    if (failures == 0)
      $display("PASS checks = %0d", checks);
    else
      $display("FAIL failures = %0d checks = %0d", failures, checks);
    $finish;
  end

endmodule
