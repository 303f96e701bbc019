`timescale 1ns/1ps

module pll_integral #(
  parameter logic [17:0] PRESET_ACC = 18'(512 << 8),
  parameter logic [7:0]  PRESET_DSM = 8'd0
) (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       load,
  input  logic       integrate,
  input  logic       boost,
  input  logic       early,
  input  logic [1:0] gain_m,
  input  logic [3:0] gain_k,
  output logic [9:0] code,
  output logic       clamp
);

  // The accumulator carries two guard bits below its 8 fraction bits, so the
  // steps of k = 9 and 10 (a half and a quarter of 2^-8) are kept exactly and
  // never truncated. A shift above 10 counts as 10.
  localparam int GUARD = 2;
  localparam int WIDTH = 18 + GUARD;
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [WIDTH-1:0] PRESET = {PRESET_ACC, {GUARD{1'b0}}};

  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] accumulator_next;
  logic [7:0]       dsm_state;
  logic [3:0]       shift;
  logic [15:0]      step;
  logic [WIDTH-1:0] raised;
  logic [WIDTH-1:0] lowered;
  logic             overflow;
  logic             underflow;
  logic             saturated;
  logic [8:0]       dsm_sum;
  logic [10:0]      code_sum;
  logic [9:0]       code_next;

  // step in guard units
  always_comb begin
    shift = (gain_k > 4'd10) ? 4'd10 : gain_k;
    if (boost)
      shift = (shift > 4'd3) ? shift - 4'd3 : 4'd0;
    step = 16'({1'b1, gain_m}) << (4'd10 - shift);
  end

  // saturating update
  assign {overflow, raised}   = {1'b0, accumulator} + (WIDTH + 1)'(step);
  assign {underflow, lowered} = {1'b0, accumulator} - (WIDTH + 1)'(step);

  // An unknown decision (possible in simulation only) falls to the default
  // branch and holds the accumulator for that cycle.
  always_comb begin
    accumulator_next = accumulator;
    saturated = 1'b0;
    if (integrate) begin
      case (early)
        1'b0: begin
          if (overflow) begin
            accumulator_next = TOP;
            saturated = 1'b1;
          end else begin
            accumulator_next = raised;
          end
        end
        1'b1: begin
          if (underflow) begin
            accumulator_next = '0;
            saturated = 1'b1;
          end else begin
            accumulator_next = lowered;
          end
        end
        default: accumulator_next = accumulator;
      endcase
    end
  end

  // first-order delta-sigma on the fraction
  assign dsm_sum   = {1'b0, dsm_state} + {1'b0, accumulator[WIDTH-11:GUARD]};
  assign code_sum  = {1'b0, accumulator[WIDTH-1:WIDTH-10]} + {10'd0, dsm_sum[8]};
  assign code_next = code_sum[10] ? 10'd1023 : code_sum[9:0];

  // The decision is taken on the falling edge of the reference, half a
  // period after the detector resolves on the rising edge.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      accumulator <= PRESET;
      dsm_state   <= PRESET_DSM;
      code        <= PRESET_ACC[17:8];
      clamp       <= 1'b0;
    end else if (load) begin
      accumulator <= PRESET;
      dsm_state   <= PRESET_DSM;
      code        <= PRESET_ACC[17:8];
      clamp       <= 1'b0;
    end else begin
      accumulator <= accumulator_next;
      dsm_state   <= dsm_sum[7:0];
      code        <= code_next;
      clamp       <= saturated | code_sum[10];
    end
  end

endmodule
