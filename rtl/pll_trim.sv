`timescale 1ns/1ps

module pll_trim (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic [1:0]  ratio,
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  output logic        done,
  output logic [1:0]  gain_m,
  output logic [3:0]  gain_k,
  output logic [5:0]  pump_code,
  output logic [9:0]  preset,
  output logic        preset_low,
  output logic        preset_high,
  output logic        gain_fail,
  output logic        pump_fail
);

  // Counts are FB edges in 512 reference cycles at codes 32 and 991, so the
  // difference d is the DAC gain over 959 codes and 512 is the target count.
  localparam int SPAN = 959;
  localparam int CODE_LOW = 32;
  localparam int TARGET = 512;
  localparam int K_MAX = 12;

  localparam longint REFERENCE_HZ = 50_000_000;
  localparam longint PLANNED_STEP_HZ = 1300;

  // planned step in LSB = STEP_SCALE / (256 d N)
  localparam logic [24:0] STEP_SCALE = 25'((PLANNED_STEP_HZ * 512 * SPAN * 256 + REFERENCE_HZ / 2) /
                                           REFERENCE_HZ);

  // pump scale for wc/wz = 9, sqrt(9 sqrt(2/pi) 512 / (sigma_t fref)) / (G R I_unit) = 56.38
  // at sigma_t = 3 ps, fref = 50 MHz, G = 4719 /V, R = 11.98 kohm and I_unit = 1.5532 uA
  localparam longint PUMP_SCALE_MILLI = 56_383;

  // bound on the odd squares of the root below
  localparam int PUMP_FACTOR = int'((4 * PUMP_SCALE_MILLI * PUMP_SCALE_MILLI * SPAN + 500_000) / 1_000_000);

  // arithmetic steps
  localparam logic [2:0] IDLE = 3'd0, GAIN_K = 3'd1, GAIN_M = 3'd2, ROOT_SETUP = 3'd3,
                         ROOT = 3'd4, DIVIDE = 3'd5, FINISH = 3'd6;

  logic [2:0]  step;
  logic [12:0] difference;
  logic        offset_negative;
  logic [9:0]  offset;
  logic [1:0]  ratio_held;
  logic [9:0]  gain;
  logic [14:0] product;
  logic [25:0] scaled;
  logic [25:0] threshold;
  logic [27:0] pump_limit;
  logic [27:0] pump_product;
  logic [27:0] pump_scaled;
  logic [6:0]  units;
  logic [25:0] square;
  logic [19:0] square_step;
  logic [19:0] dividend;
  logic [10:0] remainder;
  logic [11:0] remainder_next;
  logic [19:0] quotient;
  logic [4:0]  bit_index;
  logic [20:0] preset_full;

  assign gain = difference[9:0];

  // d N with N = 16, 18 or 20
  always_comb begin
    case (ratio_held)
      2'd0:    product = {1'b0, gain, 4'd0};
      2'd1:    product = {1'b0, gain, 4'd0} + {4'd0, gain, 1'b0};
      default: product = {1'b0, gain, 4'd0} + {3'd0, gain, 2'd0};
    endcase
  end

  // PUMP_FACTOR times (4 + m), with no factor N because the counted gain d carries it
  assign pump_product = 28'(PUMP_FACTOR);
  assign pump_scaled  = (pump_product << 2) + (gain_m[0] ? pump_product : 28'd0) +
                        (gain_m[1] ? pump_product << 1 : 28'd0);

  // restoring division step for the preset
  assign remainder_next = {remainder, dividend[bit_index]};

  assign preset_full = 21'(CODE_LOW) + 21'(quotient);

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      step         <= IDLE;
      difference   <= '0;
      offset_negative <= 1'b0;
      offset       <= '0;
      ratio_held   <= 2'd2;
      scaled       <= '0;
      threshold    <= '0;
      pump_limit   <= '0;
      units        <= '0;
      square       <= '0;
      square_step  <= '0;
      dividend     <= '0;
      remainder    <= '0;
      quotient     <= '0;
      bit_index    <= '0;
      done         <= 1'b0;
      gain_m       <= '0;
      gain_k       <= '0;
      pump_code    <= '0;
      gain_fail    <= 1'b0;
      pump_fail    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE: begin
          if (start) begin
            difference <= {1'b0, count_high} - {1'b0, count_low};
            offset_negative <= count_low > 12'(TARGET);
            offset     <= 10'(12'(TARGET) - count_low);
            ratio_held <= ratio;
            scaled     <= STEP_SCALE << 1;
            gain_k     <= '0;
            gain_m     <= '0;
            step       <= GAIN_K;
          end
        end

        // Shift k is the smallest with 4 2^-k at most the planned step,
        // counted on twice the scale to compare against midpoints below.
        GAIN_K: begin
          gain_fail <= difference[12] || difference == '0 || difference[11:10] != 2'b00;
          if (scaled >= {product, 11'd0} || gain_k == 4'(K_MAX)) begin
            threshold <= 26'({product, 11'd0}) + 26'({product, 8'd0});
            step      <= GAIN_M;
          end else begin
            scaled <= scaled << 1;
            gain_k <= gain_k + 4'd1;
          end
        end

        // mantissa nearest, with midpoints at 4.5, 5.5, 6.5 and 7.5
        GAIN_M: begin
          if (scaled < threshold) begin
            step <= ROOT_SETUP;
          end else if (gain_m == 2'd3) begin
            if (gain_k != 4'd0) begin
              gain_k <= gain_k - 4'd1;
              gain_m <= 2'd0;
            end
            step <= ROOT_SETUP;
          end else begin
            gain_m    <= gain_m + 2'd1;
            threshold <= threshold + 26'({product, 9'd0});
          end
        end

        // Pump units r = round(PUMP_SCALE sqrt((4 + m) 2^-k 959 / d)) is the
        // largest r with (2r - 1)^2 d at most PUMP_FACTOR (4 + m) 2^-k, found
        // by stepping the odd square: (2r + 1)^2 - (2r - 1)^2 = 8r.
        ROOT_SETUP: begin
          pump_limit  <= pump_scaled >> gain_k;
          units       <= '0;
          square      <= 26'(gain);
          square_step <= {7'd0, gain, 3'd0};
          step        <= ROOT;
        end

        ROOT: begin
          if (28'(square) <= pump_limit && units != 7'd127) begin
            units       <= units + 7'd1;
            square      <= square + 26'(square_step);
            square_step <= square_step + {7'd0, gain, 3'd0};
          end else begin
            dividend  <= 20'(offset) * 20'(2 * SPAN) + 20'(gain);
            remainder <= '0;
            quotient  <= '0;
            bit_index <= 5'd19;
            step      <= DIVIDE;
          end
        end

        // preset offset floor((2 (512 - count_low) 959 + d) / 2d), one bit a cycle
        DIVIDE: begin
          if (remainder_next >= {1'b0, gain, 1'b0}) begin
            remainder           <= 11'(remainder_next - {1'b0, gain, 1'b0});
            quotient[bit_index] <= 1'b1;
          end else begin
            remainder <= 11'(remainder_next);
          end
          if (bit_index == 5'd0)
            step <= FINISH;
          else
            bit_index <= bit_index - 5'd1;
        end

        // A request up to 25 % beyond either end of 8 to 71 units is clamped.
        default: begin
          done <= 1'b1;
          step <= IDLE;
          if (units < 7'd6) begin
            pump_code <= 6'd0;
            pump_fail <= 1'b1;
          end else if (units < 7'd8) begin
            pump_code <= 6'd0;
            pump_fail <= 1'b0;
          end else if (units <= 7'd71) begin
            pump_code <= 6'(units - 7'd8);
            pump_fail <= 1'b0;
          end else begin
            pump_code <= 6'd63;
            pump_fail <= units > 7'd88;
          end
        end
      endcase
    end
  end

  assign preset      = preset_full[9:0];
  assign preset_low  = offset_negative || preset_full < 21'd96;
  assign preset_high = !offset_negative && preset_full > 21'd927;

endmodule
