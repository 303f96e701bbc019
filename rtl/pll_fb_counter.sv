`timescale 1ns/1ps

module pll_fb_counter #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             fb_clk,
  input  logic             reset_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_binary_next;
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  assign fb_binary_next = fb_binary + 1'b1;

  always_ff @(posedge fb_clk or negedge reset_n) begin
    if (!reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end
  end

  // The Gray value is read on the falling edge of the reference, half a
  // period away from the feedback edges once the loop is locked.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(gray_sync >> i);
  end

endmodule
