`timescale 1ns/1fs

// TSPC /2 then /8, /9 or /10 from SEL. FB edges are placed where the ring's
// phase crosses each half of the division, interpolated within the update.
module divider_model (
  input  logic [1:0] sel,
  input  logic       enable,
  input  real        phase,
  input  real        phase_previous,
  input  real        time_now,
  input  real        time_previous,
  input  real        frequency,
  input  int         ring_update,
  input  real        start_phase,
  input  int         swallow_requests,
  input  int         realign_requests,
  input  real        realign_time,
  output logic       fb_clk,
  output int         lost_counts,
  output int         late_edges
);
  import model_params::*;

  real  next_edge;
  logic rising_next;
  logic running;
  int   swallowed;
  int   realigned;
  logic skip_pulse;

  function automatic int ratio(logic [1:0] value);
    return 2 * (8 + ((value > 2'd2) ? 2 : int'(value)));
  endfunction

  initial begin
    fb_clk = 1'b0;
    running = 1'b0;
    rising_next = 1'b1;
    next_edge = 0.0;
    swallowed = 0;
    realigned = 0;
    skip_pulse = 1'b0;
    lost_counts = 0;
    late_edges = 0;
  end

  always @(ring_update or enable) begin
    real crossing;
    real delay;
    if (!enable) begin
      running = 1'b0;
      fb_clk <= 1'b0;
    end else begin
      if (!running) begin
        running = 1'b1;
        rising_next = 1'b1;
        next_edge = phase + ratio(sel) * (1.0 - start_phase);
      end

      // the bench moves the next FB edge to a given time
      if (realign_requests != realigned) begin
        realigned = realign_requests;
        fb_clk <= 1'b0;
        rising_next = 1'b1;
        next_edge = phase + frequency * 1.0e-9 * (realign_time - divider_delay_s * 1.0e9 - $realtime);
      end

      while (phase >= next_edge && phase > phase_previous) begin
        crossing = time_previous + (next_edge - phase_previous) / (phase - phase_previous)
                   * (time_now - time_previous);
        delay = crossing + divider_delay_s * 1.0e9 - $realtime;
        if (delay < 0.0) begin
          late_edges++;
          delay = 0.0;
        end
        if (rising_next) begin
          skip_pulse = (swallow_requests != swallowed);
          if (skip_pulse) swallowed = swallow_requests;
          if (!skip_pulse) fb_clk <= #(delay) 1'b1;
          next_edge += ratio(sel) / 2;
          // a divider clocked beyond its rating drops a count
          if (frequency > divider_max_hz) begin
            next_edge += 1.0;
            lost_counts++;
          end
        end else begin
          fb_clk <= #(delay) 1'b0;
          next_edge += ratio(sel) - ratio(sel) / 2;
        end
        rising_next = !rising_next;
      end
    end
  end

endmodule
