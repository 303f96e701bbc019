`timescale 1ns/1fs

// Tristate PFD and charge pump into R to VREF with C2 across it. VPROP is
// given relative to VREF and is advanced exactly between current changes.
module pump_filter_model (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       enable,
  input  logic [5:0] pump,
  input  logic       tick,
  output logic       up,
  output logic       down,
  output real        vprop,
  output real        charge,
  output int         update
);
  import model_params::*;

  real time_last;
  real current;

  initial begin
    up = 1'b0;
    down = 1'b0;
    vprop = 0.0;
    charge = 0.0;
    time_last = 0.0;
    current = 0.0;
    update = 0;
  end

  // phase-frequency detector
  always @(posedge ref_clk) if (enable) up = 1'b1;
  always @(posedge fb_clk) if (enable) down = 1'b1;

  always @(up or down or enable) begin
    if (!enable) begin
      up = 1'b0;
      down = 1'b0;
    end else if (up && down) begin
      up <= #(pfd_reset_s * 1.0e9) 1'b0;
      down <= #(pfd_reset_s * 1.0e9) 1'b0;
    end
  end

  // R and C2 between current changes
  always @(up or down or enable or pump or tick) begin
    real now;
    real tau;
    real settled;
    now = $realtime;
    tau = r_ohm * c2_f * 1.0e9;
    settled = current * r_ohm;
    charge += current * (now - time_last) * 1.0e-9;
    vprop = settled + (vprop - settled) * $exp(-(now - time_last) / tau);
    time_last = now;
    current = 0.0;
    if (enable) begin
      if (up) current += pump_up_a[pump];
      if (down) current -= pump_down_a[pump];
    end
    update++;
  end

endmodule
