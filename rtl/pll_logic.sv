`timescale 1ns/1ps

module pll_logic #(
  parameter logic [2:0]  PRESET_BAND   = 3'd4,
  parameter logic [17:0] PRESET_ACC    = 18'(512 << 8),
  parameter logic [7:0]  PRESET_DSM    = 8'd0,
  parameter logic [5:0]  PRESET_TRIM   = 6'd26,
  parameter logic [1:0]  PRESET_SEL    = 2'd2,
  parameter logic [1:0]  PRESET_M      = 2'd2,
  parameter logic [3:0]  PRESET_K      = 4'd9,
  parameter logic [3:0]  PRESET_ENABLE = 4'b1111,
  parameter int          BALANCE_LIMIT = 32
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       early,
  input  logic       resume,
  input  logic       reset_n,
  output logic [9:0] code,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic [1:0] sel,
  output logic       en_bias,
  output logic       en_pump,
  output logic       en_div,
  output logic       en_out,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       clamp
);

  logic       tracking;
  logic       load;
  logic [1:0] gain_m;
  logic [3:0] gain_k;

  // Resume is a static control bit, so it is sampled without a synchroniser.
  // Its rising edge, or a high level as reset is released, reloads every
  // preset and starts tracking on the next falling edge of the reference.
  assign load = resume && !tracking;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      tracking <= 1'b0;
    else
      tracking <= resume;
  end

  // control registers
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      band    <= PRESET_BAND;
      trim    <= PRESET_TRIM;
      sel     <= PRESET_SEL;
      gain_m  <= PRESET_M;
      gain_k  <= PRESET_K;
      {en_out, en_div, en_pump, en_bias} <= PRESET_ENABLE;
    end else if (load) begin
      band    <= PRESET_BAND;
      trim    <= PRESET_TRIM;
      sel     <= PRESET_SEL;
      gain_m  <= PRESET_M;
      gain_k  <= PRESET_K;
      {en_out, en_div, en_pump, en_bias} <= PRESET_ENABLE;
    end
  end

  pll_integral #(
    .PRESET_ACC (PRESET_ACC),
    .PRESET_DSM (PRESET_DSM)
  ) integral (
    .ref_clk   (ref_clk),
    .reset_n   (reset_n),
    .load      (load),
    .integrate (tracking),
    .boost     (1'b0),
    .early     (early),
    .gain_m    (gain_m),
    .gain_k    (gain_k),
    .code      (code),
    .clamp     (clamp)
  );

  pll_lock #(
    .BALANCE_LIMIT (BALANCE_LIMIT)
  ) detector (
    .ref_clk      (ref_clk),
    .fb_clk       (fb_clk),
    .reset_n      (reset_n),
    .enable       (tracking),
    .restart      (load),
    .early        (early),
    .clamp        (clamp),
    .lock         (lock),
    .loss_of_lock (loss_of_lock)
  );

endmodule
