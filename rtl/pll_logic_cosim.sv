`timescale 1ns/1ps

module pll_logic_cosim #(
  parameter logic [2:0]  PRESET_BAND = 3'd4,
  parameter logic [17:0] PRESET_ACC  = 18'(512 << 8),
  parameter logic [7:0]  PRESET_DSM  = 8'd0,
  parameter logic [5:0]  PRESET_TRIM = 6'd26,
  parameter logic [1:0]  PRESET_SEL  = 2'd2,
  parameter logic [1:0]  PRESET_M    = 2'd2,
  parameter logic [3:0]  PRESET_K    = 4'd9
) (
  input  logic [4:0]  din,
  output logic [26:0] dout,
  output logic [5:0]  dout_high,
  output logic [30:0] dout_middle
);

  // The output vector {dout_high, dout_middle, dout} is split into ports of
  // at most 32 bits, because d_cosim's Icarus shim passes only the low 32 bits
  // of a wider port. The shim lists the ports in this order, each from its top
  // bit, so a deck that lists the 27 nodes of dout alone still reads them.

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

  // The presets are written through the register port on a clock of 1 ps
  // edges that stands in for the reference, so the outputs reach them a few
  // picoseconds into the run. A later change of the resume input writes them
  // again and then resume or manual.
  logic        loading = 1'b0;
  logic        load_clock = 1'b0;
  logic        ref_clk;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;

  assign ref_clk = loading ? load_clock : din[0];

  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    #0.001 load_clock = 1'b1;
    #0.001 load_clock = 1'b0;
    reg_write = 1'b0;
  endtask

  always @(posedge reset_n or posedge din[3] or negedge din[3]) begin
    if (reset_n === 1'b1 && !power_on) begin
      load_clock = din[0];
      loading = 1'b1;
      #0.001 load_clock = 1'b0;
      write_register(3'd0, {29'd0, PRESET_SEL, 1'b1});
      write_register(3'd1, 32'(PRESET_BAND));
      write_register(3'd2, 32'(PRESET_ACC) << 4);
      write_register(3'd3, 32'(PRESET_DSM) << 4);
      write_register(3'd4, 32'(PRESET_TRIM));
      write_register(3'd5, {24'd0, PRESET_K, 2'b00, PRESET_M});
      if (din[3] === 1'b1)
        write_register(3'd0, {26'd0, 1'b1, 2'b00, PRESET_SEL, 1'b1});
      else
        write_register(3'd0, {27'd0, 1'b1, 1'b0, PRESET_SEL, 1'b1});

      // one more cycle, in which the accumulator takes the override
      #0.001 load_clock = 1'b1;
      #0.001 load_clock = 1'b0;
      #0.001 load_clock = din[0];
      #0.001 loading = 1'b0;

      // Resume is written once more on the first reference edge, because the
      // lock detector's first window must start on a reference falling edge:
      // started on the fast clock, the synchroniser's delay shortens it by two
      // counts and the window reads as a loss of lock.
      if (din[3] === 1'b1) begin
        reg_write = 1'b1;
        @(posedge din[0]);
        #0.001 reg_write = 1'b0;
      end
    end
  end

  logic [31:0] reg_read_data;

  pll_logic logic_core (
    .ref_clk        (ref_clk),
    .fb_clk         (din[1]),
    .early          (din[2]),
    .reset_n        (reset_n),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .code           (dout[9:0]),
    .dac_unary      (dout_middle),
    .dac_lsb        (dout_high[4:0]),
    .band           (dout[12:10]),
    .pump           (dout[18:13]),
    .sel            (dout[20:19]),
    .en_bias        (dout[21]),
    .bias_fast      (dout_high[5]),
    .en_pump        (dout[22]),
    .en_div         (dout[23]),
    .en_out         (dout[24]),
    .lock           (dout[25]),
    .loss_of_lock   (dout[26]),
    .cal_fail       ()
  );

endmodule
