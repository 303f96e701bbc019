`timescale 1ns/1ps

module pll_sequencer #(
  parameter int FRACTION = 12
) (
  input  logic                ref_clk,
  input  logic                reset_n,
  input  logic                enable,
  input  logic                restart,
  input  logic                manual,
  input  logic                resume,
  input  logic                override_written,
  input  logic [2:0]          band_override,
  input  logic [FRACTION+9:0] accumulator_override,
  input  logic [FRACTION-1:0] dsm_override,
  input  logic [5:0]          pump_override,
  input  logic [1:0]          m_override,
  input  logic [3:0]          k_override,
  input  logic [11:0]         count_now,
  input  logic [9:0]          code,
  input  logic                early,
  input  logic                detector_error,

  // trim arithmetic
  output logic                trim_start,
  output logic [11:0]         count_low,
  output logic [11:0]         count_high,
  input  logic                trim_done,
  input  logic [1:0]          trim_m,
  input  logic [3:0]          trim_k,
  input  logic [5:0]          trim_pump,
  input  logic [9:0]          trim_preset,
  input  logic                trim_low,
  input  logic                trim_high,
  input  logic                trim_gain_fail,
  input  logic                trim_pump_fail,

  // accumulator control
  output logic                load,
  output logic [FRACTION+9:0] load_accumulator,
  output logic [FRACTION-1:0] load_dsm,
  output logic                integrate,
  output logic                boost,
  output logic [1:0]          gain_m,
  output logic [3:0]          gain_k,
  output logic                hop_up,
  output logic                hop_down,

  output logic [2:0]          state,
  output logic [2:0]          band,
  output logic [5:0]          pump,
  output logic                en_bias,
  output logic                bias_fast,
  output logic                en_pump,
  output logic                en_div,
  output logic                en_out,
  output logic                detector_enable,
  output logic                detector_restart,
  output logic                loss_of_lock,
  output logic                cal_fail,
  output logic [2:0]          result_band,
  output logic [9:0]          result_preset
);

  localparam int WIDTH = FRACTION + 10;

  localparam logic [2:0] RESET = 3'd0, SEARCH = 3'd1, TRIM = 3'd2, ACQUIRE = 3'd3,
                         TRACK = 3'd4, FAILED = 3'd5, MANUAL = 3'd6;

  localparam int RESET_CYCLES  = 200;
  localparam int FAST_CYCLES   = 190;
  localparam int SETTLE        = 8;
  localparam int SEARCH_WINDOW = 128;
  localparam int TRIM_WINDOW   = 512;
  localparam int REVERSALS     = 4;
  localparam int REVERSAL_GAP  = 32;
  localparam int HOP_LOW       = 32;
  localparam int HOP_HIGH      = 991;

  localparam logic [WIDTH-1:0] CODE_MIDDLE = WIDTH'(512) << FRACTION;
  localparam logic [WIDTH-1:0] CODE_LOW    = WIDTH'(32) << FRACTION;
  localparam logic [WIDTH-1:0] CODE_HIGH   = WIDTH'(991) << FRACTION;

  logic [9:0]  timer;
  logic [1:0]  trial;
  logic [1:0]  trim_phase;
  logic        retried;
  logic [11:0] count_start;
  logic [11:0] count_window;
  logic        early_previous;
  logic [5:0]  reversal_gap;
  logic [2:0]  reversal_count;
  logic        reversal;
  logic        trim_failed;

  assign count_window = count_now - count_start;

  // A preset outside the window steps one band and trims again, once.
  assign trim_failed = trim_gain_fail ||
                       (trim_low && (retried || band == 3'd0)) ||
                       (trim_high && (retried || band == 3'd7)) ||
                       (!trim_low && !trim_high && trim_pump_fail);

  // The acquisition gain ends after four reversals of the decision, each
  // within 32 cycles of the last, not at the first one, so a single crossing
  // with the frequency still wrong does not end it.
  assign reversal = (early == 1'b1 && early_previous == 1'b0) ||
                    (early == 1'b0 && early_previous == 1'b1);

  assign en_pump          = (state == ACQUIRE || state == TRACK);
  assign integrate        = en_pump;
  assign boost            = (state == ACQUIRE);
  assign detector_enable  = en_pump;
  assign en_div           = en_bias;
  assign en_out           = en_bias;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= RESET;
      timer            <= '0;
      trial            <= '0;
      trim_phase       <= '0;
      retried          <= 1'b0;
      count_start      <= '0;
      count_low        <= '0;
      count_high       <= '0;
      trim_start       <= 1'b0;
      load             <= 1'b0;
      load_accumulator <= CODE_MIDDLE;
      load_dsm         <= '0;
      gain_m           <= 2'd2;
      gain_k           <= 4'd9;
      band             <= 3'd4;
      pump             <= 6'd26;
      en_bias          <= 1'b0;
      bias_fast        <= 1'b1;
      hop_up           <= 1'b0;
      hop_down         <= 1'b0;
      detector_restart <= 1'b0;
      loss_of_lock     <= 1'b0;
      cal_fail         <= 1'b0;
      result_band      <= '0;
      result_preset    <= '0;
      early_previous   <= 1'b0;
      reversal_gap     <= '0;
      reversal_count   <= '0;
    end else begin
      load             <= 1'b0;
      trim_start       <= 1'b0;
      detector_restart <= 1'b0;
      hop_up           <= 1'b0;
      hop_down         <= 1'b0;
      timer            <= timer + 1'b1;
      early_previous   <= early;
      if (reversal) begin
        reversal_gap   <= '0;
        reversal_count <= (reversal_count == 3'd7) ? reversal_count : reversal_count + 3'd1;
      end else if (reversal_gap == 6'(REVERSAL_GAP)) begin
        reversal_count <= '0;
      end else begin
        reversal_gap <= reversal_gap + 6'd1;
      end

      if (!enable) begin
        state            <= RESET;
        timer            <= '0;
        band             <= 3'd4;
        load             <= 1'b1;
        load_accumulator <= CODE_MIDDLE;
        load_dsm         <= '0;
        en_bias          <= 1'b0;
        bias_fast        <= 1'b1;
        loss_of_lock     <= 1'b0;
        cal_fail         <= 1'b0;
      end else if (resume) begin
        state            <= TRACK;
        band             <= band_override;
        pump             <= pump_override;
        gain_m           <= m_override;
        gain_k           <= k_override;
        load             <= 1'b1;
        load_accumulator <= accumulator_override;
        load_dsm         <= dsm_override;
        en_bias          <= 1'b1;
        bias_fast        <= 1'b0;
        detector_restart <= 1'b1;
        loss_of_lock     <= 1'b0;
        cal_fail         <= 1'b0;
      end else if (restart) begin
        state            <= RESET;
        timer            <= '0;
        band             <= 3'd4;
        load             <= 1'b1;
        load_accumulator <= CODE_MIDDLE;
        load_dsm         <= '0;
        en_bias          <= 1'b1;
        bias_fast        <= 1'b1;
        loss_of_lock     <= 1'b0;
        cal_fail         <= 1'b0;
      end else if (manual) begin
        state     <= MANUAL;
        band      <= band_override;
        pump      <= pump_override;
        gain_m    <= m_override;
        gain_k    <= k_override;
        en_bias   <= 1'b1;
        bias_fast <= 1'b0;
        if (state != MANUAL || override_written) begin
          load             <= 1'b1;
          load_accumulator <= accumulator_override;
          load_dsm         <= dsm_override;
        end
      end else begin
        en_bias <= 1'b1;
        case (state)
          RESET: begin
            band             <= 3'd4;
            load             <= 1'b1;
            load_accumulator <= CODE_MIDDLE;
            load_dsm         <= '0;
            if (timer == 10'(FAST_CYCLES - 1))
              bias_fast <= 1'b0;
            if (timer >= 10'(RESET_CYCLES - 1)) begin
              state     <= SEARCH;
              timer     <= '0;
              trial     <= 2'd2;
              retried   <= 1'b0;
              band      <= 3'b100;
              bias_fast <= 1'b1;
            end
          end

          // binary search, each trial with the DAC at mid-code
          SEARCH: begin
            if (timer == 10'(SETTLE)) begin
              count_start <= count_now;
              bias_fast   <= 1'b0;
            end
            if (timer == 10'(SETTLE + SEARCH_WINDOW)) begin
              timer     <= '0;
              bias_fast <= 1'b1;
              if (count_window > 12'(SEARCH_WINDOW))
                band[trial] <= 1'b0;
              if (trial == 2'd0) begin
                state            <= TRIM;
                trim_phase       <= 2'd0;
                load             <= 1'b1;
                load_accumulator <= CODE_LOW;
                load_dsm         <= '0;
              end else begin
                band[trial - 2'd1] <= 1'b1;
                trial <= trial - 2'd1;
              end
            end
          end

          // counts at codes 32 and 991, then the arithmetic
          TRIM: begin
            case (trim_phase)
              2'd0, 2'd1: begin
                if (timer == 10'(SETTLE)) begin
                  count_start <= count_now;
                  bias_fast   <= 1'b0;
                end
                if (timer == 10'(SETTLE + TRIM_WINDOW)) begin
                  timer <= '0;
                  if (trim_phase == 2'd0) begin
                    count_low        <= count_window;
                    trim_phase       <= 2'd1;
                    load             <= 1'b1;
                    load_accumulator <= CODE_HIGH;
                    load_dsm         <= '0;
                  end else begin
                    count_high <= count_window;
                    trim_phase <= 2'd2;
                    trim_start <= 1'b1;
                  end
                end
              end
              default: begin
                if (trim_done) begin
                  timer            <= '0;
                  trim_phase       <= 2'd0;
                  load             <= 1'b1;
                  load_accumulator <= CODE_LOW;
                  load_dsm         <= '0;
                  result_band      <= band;
                  result_preset    <= trim_preset;
                  if (trim_failed) begin
                    state            <= FAILED;
                    cal_fail         <= 1'b1;
                    load_accumulator <= CODE_MIDDLE;
                  end else if (trim_low) begin
                    band      <= band - 3'd1;
                    retried   <= 1'b1;
                    bias_fast <= 1'b1;
                  end else if (trim_high) begin
                    band      <= band + 3'd1;
                    retried   <= 1'b1;
                    bias_fast <= 1'b1;
                  end else begin
                    state            <= ACQUIRE;
                    pump             <= trim_pump;
                    gain_m           <= trim_m;
                    gain_k           <= trim_k;
                    load_accumulator <= WIDTH'(trim_preset) << FRACTION;
                    detector_restart <= 1'b1;
                    reversal_count   <= '0;
                  end
                end
              end
            endcase
          end

          ACQUIRE: begin
            if (detector_error) begin
              state     <= SEARCH;
              timer     <= '0;
              trial     <= 2'd2;
              retried   <= 1'b0;
              band      <= 3'b100;
              bias_fast <= 1'b1;
              load      <= 1'b1;
              load_accumulator <= CODE_MIDDLE;
              load_dsm         <= '0;
            end else if (reversal_count >= 3'(REVERSALS)) begin
              state <= TRACK;
            end
          end

          // A code near either end steps the band toward it, and the
          // accumulator moves by the band step on the same edge. The code is
          // not judged in the cycle after a load, since it is still the old one.
          TRACK: begin
            if (detector_error) begin
              loss_of_lock     <= 1'b1;
              state            <= SEARCH;
              timer            <= '0;
              trial            <= 2'd2;
              retried          <= 1'b0;
              band             <= 3'b100;
              bias_fast        <= 1'b1;
              load             <= 1'b1;
              load_accumulator <= CODE_MIDDLE;
              load_dsm         <= '0;
            end else if (hop_up || hop_down) begin
              band      <= hop_up ? band + 3'd1 : band - 3'd1;
              timer     <= '0;
              bias_fast <= 1'b1;
            end else if (bias_fast) begin
              if (timer == 10'(SETTLE))
                bias_fast <= 1'b0;
            end else if (!load && code <= 10'(HOP_LOW) && band != 3'd0) begin
              hop_down <= 1'b1;
            end else if (!load && code >= 10'(HOP_HIGH) && band != 3'd7) begin
              hop_up <= 1'b1;
            end
          end

          FAILED: ;

          // leaving manual starts the whole sequence again
          default: begin
            state            <= RESET;
            timer            <= '0;
            band             <= 3'd4;
            bias_fast        <= 1'b1;
            load             <= 1'b1;
            load_accumulator <= CODE_MIDDLE;
            load_dsm         <= '0;
          end
        endcase
      end
    end
  end

endmodule
