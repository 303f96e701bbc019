`timescale 1ns/1ps

module pll_lock #(
  parameter int WINDOW_LOG2   = 6,
  parameter int BALANCE_LIMIT = 32,
  parameter int COUNT_WIDTH   = 12
) (
  input  logic                   ref_clk,
  input  logic                   reset_n,
  input  logic                   enable,
  input  logic                   restart,
  input  logic [COUNT_WIDTH-1:0] count_now,
  input  logic                   early,
  input  logic                   clamp,
  output logic                   lock,
  output logic                   error
);

  localparam int WINDOW = 1 << WINDOW_LOG2;
  localparam int TALLY_WIDTH = WINDOW_LOG2 + 1;
  localparam int OFFSET_CYCLES = 3;

  // window tallies
  logic [WINDOW_LOG2-1:0] phase;
  logic [COUNT_WIDTH-1:0] count_start;
  logic [TALLY_WIDTH-1:0] early_tally;
  logic [TALLY_WIDTH-1:0] late_tally;
  logic                   unknown_seen;
  logic                   clamp_seen;
  logic                   good_previous;
  logic [TALLY_WIDTH-1:0] early_total;
  logic [TALLY_WIDTH-1:0] late_total;
  logic                   unknown_total;

  // An unknown decision (simulation only) counts as neither early nor late
  // and spoils the window for lock.
  always_comb begin
    early_total   = early_tally;
    late_total    = late_tally;
    unknown_total = unknown_seen;
    case (early)
      1'b1:    early_total = early_tally + 1'b1;
      1'b0:    late_total  = late_tally + 1'b1;
      default: unknown_total = 1'b1;
    endcase
  end

  // window verdict
  logic [COUNT_WIDTH-1:0] count_error;
  logic [COUNT_WIDTH-1:0] error_size;
  logic [TALLY_WIDTH-1:0] imbalance;
  logic                   count_good;
  logic                   balance_good;
  logic                   window_good;
  logic                   slip;

  assign count_error  = count_now - count_start - COUNT_WIDTH'(WINDOW);
  assign error_size   = count_error[COUNT_WIDTH-1] ? -count_error : count_error;
  assign imbalance    = (early_total > late_total) ? early_total - late_total
                                                   : late_total - early_total;
  assign count_good   = error_size <= 1;
  assign balance_good = (imbalance <= TALLY_WIDTH'(BALANCE_LIMIT)) && !unknown_total;
  assign window_good  = count_good && balance_good && !clamp_seen && !clamp;

  // Once locked the count is exact, because the counter is read half a period
  // away from the feedback edges. A single missing edge is then a slip,
  // although a count within one is accepted while lock is being gained.
  assign slip = (error_size >= 2) || (lock && error_size != 0);

  // per-cycle count check
  logic [COUNT_WIDTH-1:0] count_previous;
  logic [COUNT_WIDTH-1:0] count_step;
  logic signed [2:0]      offset;
  logic signed [2:0]      offset_next;
  logic [1:0]             offset_age;
  logic                   edge_missed;

  // The PFD wins a missing edge back within a few cycles, so the window count
  // comes out exact. In lock the count must advance by one every cycle, and an
  // offset of one is allowed for a cycle or two only, because an edge close to
  // the sampling edge of the counter can be read a cycle late.
  assign count_step = count_now - count_previous;

  always_comb begin
    case (count_step)
      COUNT_WIDTH'(0): offset_next = offset - 3'sd1;
      COUNT_WIDTH'(1): offset_next = offset;
      COUNT_WIDTH'(2): offset_next = offset + 3'sd1;
      default:         offset_next = 3'sd2;
    endcase
  end

  assign edge_missed = lock && (offset_next >= 3'sd2 || offset_next <= -3'sd2 ||
                                (offset_next != 3'sd0 && offset_age == 2'(OFFSET_CYCLES - 1)));

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase          <= '0;
      count_start    <= '0;
      early_tally    <= '0;
      late_tally     <= '0;
      unknown_seen   <= 1'b0;
      clamp_seen     <= 1'b0;
      good_previous  <= 1'b0;
      lock           <= 1'b0;
      error          <= 1'b0;
      count_previous <= '0;
      offset         <= '0;
      offset_age     <= '0;
    end else if (restart || !enable) begin
      phase          <= '0;
      count_start    <= count_now;
      early_tally    <= '0;
      late_tally     <= '0;
      unknown_seen   <= 1'b0;
      clamp_seen     <= 1'b0;
      good_previous  <= 1'b0;
      lock           <= 1'b0;
      error          <= 1'b0;
      count_previous <= count_now;
      offset         <= '0;
      offset_age     <= '0;
    end else begin
      phase          <= phase + 1'b1;
      error          <= clamp;
      count_previous <= count_now;
      offset         <= lock ? offset_next : 3'sd0;
      if (lock && offset_next != 3'sd0)
        offset_age <= offset_age + 2'd1;
      else
        offset_age <= '0;
      if (phase == '1) begin
        count_start   <= count_now;
        early_tally   <= '0;
        late_tally    <= '0;
        unknown_seen  <= 1'b0;
        clamp_seen    <= 1'b0;
        good_previous <= window_good && !slip;
        lock          <= window_good && !slip && good_previous;
        if (slip)
          error <= 1'b1;
      end else begin
        early_tally  <= early_total;
        late_tally   <= late_total;
        unknown_seen <= unknown_total;
        clamp_seen   <= clamp_seen || clamp;
      end
      if (clamp)
        lock <= 1'b0;
      if (edge_missed) begin
        error <= 1'b1;
        lock  <= 1'b0;
      end
    end
  end

endmodule
