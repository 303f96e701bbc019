`timescale 1ns/1ps

module loop_windows;

  parameter real FIRST_EDGE_NS = 1.0;
  parameter int  CYCLES = 300;

  logic [4:0]  din;
  logic [26:0] dout;
  logic        ref_clock = 1'b0;
  logic        feedback = 1'b0;
  logic        early = 1'b0;

  // balanced decisions and an exact feedback count, so the flag rises at the end of the second window
  assign din = {1'b1, 1'b1, early, feedback, ref_clock};

  initial begin
    #(FIRST_EDGE_NS);
    repeat (CYCLES) begin
      ref_clock = 1'b1;
      early = ~early;
      #0.001 feedback = 1'b1;
      #9.999 ref_clock = 1'b0;
      feedback = 1'b0;
      #10;
    end
    $display("lock_rise_ns = none");
    $finish;
  end

  always @(posedge dout[25]) begin
    $display("lock_rise_ns = %.4f", $realtime);
    $finish;
  end

  pll_logic_cosim logic_image (.din(din), .dout(dout));

endmodule
