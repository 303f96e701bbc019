`timescale 1ns/1ps

module pll_logic_cosim #(
  parameter logic [2:0]  PRESET_BAND   = 3'd4,
  parameter logic [17:0] PRESET_ACC    = 18'(512 << 8),
  parameter logic [7:0]  PRESET_DSM    = 8'd0,
  parameter logic [5:0]  PRESET_TRIM   = 6'd26,
  parameter logic [1:0]  PRESET_SEL    = 2'd2,
  parameter logic [1:0]  PRESET_M      = 2'd2,
  parameter logic [3:0]  PRESET_K      = 4'd9,
  parameter logic [3:0]  PRESET_ENABLE = 4'b1111
) (
  input  logic [4:0]  din,
  output logic [26:0] dout
);

  // The simulator sets every input to 0 before the processes start, so a
  // reset held low from the operating point gives no negedge and the flops
  // would stay unknown. A reset pulse is forced instead: high at time zero,
  // low one delta later (every always block then waits on it), released
  // after 1 ps to the RESET_N input.
  logic power_on;
  logic power_on_level;
  logic reset_n;

  initial begin
    power_on = 1'b1;
    power_on_level = 1'b1;
    #0 power_on_level = 1'b0;
    #0.001 power_on = 1'b0;
  end

  assign reset_n = power_on ? power_on_level : din[4];

  pll_logic #(
    .PRESET_BAND   (PRESET_BAND),
    .PRESET_ACC    (PRESET_ACC),
    .PRESET_DSM    (PRESET_DSM),
    .PRESET_TRIM   (PRESET_TRIM),
    .PRESET_SEL    (PRESET_SEL),
    .PRESET_M      (PRESET_M),
    .PRESET_K      (PRESET_K),
    .PRESET_ENABLE (PRESET_ENABLE)
  ) logic_core (
    .ref_clk      (din[0]),
    .fb_clk       (din[1]),
    .early        (din[2]),
    .resume       (din[3]),
    .reset_n      (reset_n),
    .code         (dout[9:0]),
    .band         (dout[12:10]),
    .trim         (dout[18:13]),
    .sel          (dout[20:19]),
    .en_bias      (dout[21]),
    .en_pump      (dout[22]),
    .en_div       (dout[23]),
    .en_out       (dout[24]),
    .lock         (dout[25]),
    .loss_of_lock (dout[26]),
    .clamp        ()
  );

endmodule
