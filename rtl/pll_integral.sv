`timescale 1ns/1ps

module pll_integral #(
  parameter int FRACTION = 12,
  parameter int BAND_STEP = 695
) (
  input  logic                  ref_clk,
  input  logic                  reset_n,
  input  logic                  load,
  input  logic [FRACTION+9:0]   load_accumulator,
  input  logic [FRACTION-1:0]   load_dsm,
  input  logic                  integrate,
  input  logic                  boost,
  input  logic                  early,
  input  logic [1:0]            gain_m,
  input  logic [3:0]            gain_k,
  input  logic                  hop_up,
  input  logic                  hop_down,
  output logic [9:0]            code,
  output logic [31:1]           dac_unary,
  output logic                  clamp
);

  localparam int WIDTH = FRACTION + 10;
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(512) << FRACTION;
  localparam logic [WIDTH-1:0] HOP_SHIFT = WIDTH'(BAND_STEP) << FRACTION;

  logic [WIDTH-1:0]    accumulator;
  logic [WIDTH-1:0]    accumulator_next;
  logic [FRACTION-1:0] dsm_state;
  logic [3:0]          shift;
  logic [FRACTION+2:0] step;
  logic [WIDTH-1:0]    raised;
  logic [WIDTH-1:0]    lowered;
  logic                overflow;
  logic                underflow;
  logic                saturated;
  logic [FRACTION:0]   dsm_sum;
  logic [10:0]         code_sum;
  logic [9:0]          code_next;
  logic [10:0]         code_wide;
  logic [10:0]         next_wide;
  logic [9:0]          code_slewed;
  logic [9:0]          code_hopped;
  logic [9:0]          code_d;
  logic [WIDTH-1:0]    accumulator_d;

  // The step (4 + m) 2^-k is exact for every k up to FRACTION, and a larger
  // shift counts as FRACTION.
  always_comb begin
    shift = (gain_k > 4'(FRACTION)) ? 4'(FRACTION) : gain_k;
    if (boost)
      shift = (shift > 4'd3) ? shift - 4'd3 : 4'd0;
    step = (FRACTION + 3)'({1'b1, gain_m}) << (4'(FRACTION) - shift);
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
  assign dsm_sum   = {1'b0, dsm_state} + {1'b0, accumulator[FRACTION-1:0]};
  assign code_sum  = {1'b0, accumulator[WIDTH-1:FRACTION]} + {10'd0, dsm_sum[FRACTION]};
  assign code_next = code_sum[10] ? 10'd1023 : code_sum[9:0];

  // The carry can land on the cycle in which the integer part steps, which
  // gives a step of two codes under drift, so the code is slew-limited to one
  // LSB a cycle.
  assign code_wide   = {1'b0, code};
  assign next_wide   = {1'b0, code_next};
  assign code_slewed = (next_wide > code_wide + 11'd1) ? code + 10'd1 :
                       (next_wide + 11'd1 < code_wide) ? code - 10'd1 : code_next;

  // band hop, with the band moved by the sequencer on the same edge
  assign code_hopped = hop_down ? code_next + 10'(BAND_STEP) : code_next - 10'(BAND_STEP);

  assign code_d = load                 ? load_accumulator[WIDTH-1:FRACTION] :
                  (hop_down || hop_up) ? code_hopped : code_slewed;

  always_comb begin
    accumulator_d = accumulator_next;
    if (load)
      accumulator_d = load_accumulator;
    else if (hop_down)
      accumulator_d = accumulator_next + HOP_SHIFT;
    else if (hop_up)
      accumulator_d = accumulator_next - HOP_SHIFT;
  end

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      accumulator <= MIDDLE;
      dsm_state   <= '0;
      code        <= 10'd512;
      dac_unary   <= {15'h0000, 16'hffff};
      clamp       <= 1'b0;
    end else begin
      accumulator <= accumulator_d;
      dsm_state   <= load ? load_dsm : dsm_sum[FRACTION-1:0];
      code        <= code_d;
      clamp       <= !load && (saturated | code_sum[10]);

      // thermometer of the five MSBs, decoded ahead of the register
      for (int k = 1; k < 32; k++)
        dac_unary[k] <= code_d[9:5] >= 5'(k);
    end
  end

endmodule
