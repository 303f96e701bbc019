`timescale 1ns/1ps

module pll_reset_tb;

  logic ref_clk = 1'b0;
  logic reset_n;

  always #10 ref_clk = ~ref_clk;

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // Feedback is one period behind the reference, 0.1 ns early every third
  // cycle and late otherwise, and an edge can be dropped.
  logic fb_clk = 1'b0;
  bit   fb_skip = 1'b0;
  logic early = 1'b0;
  int   pattern_step = 0;
  real  fb_lag;

  always @(posedge ref_clk) begin
    fb_lag = (pattern_step == 0) ? -0.1 : 0.1;
    pattern_step = (pattern_step + 1) % 3;
    if (fb_skip)
      fb_skip = 1'b0;
    else begin
      fb_clk <= #(20.0 + fb_lag) 1'b1;
      fb_clk <= #(30.0 + fb_lag) 1'b0;
    end
    early <= #0.2 fb_clk;
  end

  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic [9:0]  code;
  logic [31:1] dac_unary;
  logic [4:0]  dac_lsb;
  logic [2:0]  band;
  logic [5:0]  pump;
  logic [1:0]  sel;
  logic        en_bias, bias_fast, en_pump, en_div, en_out, lock, loss_of_lock, cal_fail;

  pll_logic dut (
    .ref_clk (ref_clk), .fb_clk (fb_clk), .early (early), .reset_n (reset_n),
    .reg_write (reg_write), .reg_address (reg_address), .reg_write_data (reg_write_data),
    .reg_read_data (reg_read_data), .code (code), .dac_unary (dac_unary), .dac_lsb (dac_lsb),
    .band (band), .pump (pump), .sel (sel), .en_bias (en_bias), .bias_fast (bias_fast),
    .en_pump (en_pump), .en_div (en_div), .en_out (en_out),
    .lock (lock), .loss_of_lock (loss_of_lock), .cal_fail (cal_fail)
  );

  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge ref_clk);
    #1 reg_write = 1'b0;
  endtask

  // Every read address is visited, so the read port counts in full.
  function automatic int unknown_bits(input logic [95:0] value);
    int count = 0;
    for (int i = 0; i < 96; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic count_unknown(input string path, inout int total);
    int count;
    count = unknown_bits({31'd0, code, dac_unary, dac_lsb, band, pump, sel, en_bias, bias_fast, en_pump,
                          en_div, en_out, lock, loss_of_lock, cal_fail});
    for (int address = 0; address < 8; address++) begin
      @(negedge ref_clk);
      reg_address = 3'(address);
      #1 count += unknown_bits({64'd0, reg_read_data});
    end
    $display("x_outputs_%s = %0d", path, count);
    total += count;
  endtask

  int total = 0;
  int waited;

  initial begin
    // power-on, from a state never initialised
    reset_n = 1'b1;
    cycles(3);
    reset_n = 1'b0;
    cycles(2);
    #3 reset_n = 1'b1;
    cycles(3);
    count_unknown("power_on", total);

    // restart through the register, from the band search
    cycles(300);
    write_register(3'd0, 32'h0d);
    cycles(3);
    count_unknown("restart", total);

    // enable low, then high
    write_register(3'd0, 32'h04);
    cycles(3);
    count_unknown("enable_low", total);
    write_register(3'd0, 32'h05);
    cycles(3);
    count_unknown("enable_high", total);

    // loss of lock from tracking after resume
    write_register(3'd0, 32'h25);
    waited = 0;
    while (lock !== 1'b1 && waited < 400) begin
      @(posedge ref_clk);
      waited++;
    end
    fb_skip = 1'b1;
    waited = 0;
    while (loss_of_lock !== 1'b1 && waited < 200) begin
      @(posedge ref_clk);
      waited++;
    end
    cycles(3);
    if (loss_of_lock !== 1'b1 || dut.sequencer.state !== 3'd1) begin
      $display("reset bench: no loss of lock to restart from");
    end else begin
      count_unknown("loss_of_lock", total);
      $display("x_outputs = %0d", total);
    end
    $finish;
  end

endmodule
