`timescale 1ns/1fs

// Writes from a script of lines "cycle address data" (decimal), each at the
// first free rising edge of REF from its cycle on. Between writes the port
// reads the status register, or the trim result while read_trim is high.
// Addresses 10 and 11 stand for the accumulator and delta-sigma overrides
// given in units of 2^-16 of a code, and are aligned to the accumulator's
// width, which is found by writing ones to it and reading them back.
module register_driver (
  input  logic        ref_clk,
  input  int          cycle,
  input  logic        read_trim,
  input  logic [31:0] reg_read_data,
  output logic        reg_write,
  output logic [2:0]  reg_address,
  output logic [31:0] reg_write_data,
  output int          fraction_bits
);

  int          write_cycle [$];
  int          write_address [$];
  logic [31:0] write_data [$];

  initial begin
    string path;
    int fd;
    int count;
    int at;
    int address;
    longint data;
    reg_write = 1'b0;
    reg_address = 3'd6;
    reg_write_data = '0;
    fraction_bits = -1;
    if ($value$plusargs("script=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "register script %s cannot be opened", path);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%d %d %d", at, address, data);
        if (count == 3) begin
          write_cycle.push_back(at);
          if (address < 0 || (address > 7 && address != 10 && address != 11) || at < 4)
            $fatal(1, "register script %s: address %0d at cycle %0d", path, address, at);
          write_address.push_back(address);
          write_data.push_back(32'(data));
        end else if (count > 0) begin
          $fatal(1, "register script %s: garbled line", path);
        end
      end
      $fclose(fd);
    end
  end

  function automatic logic [31:0] aligned(logic [31:0] value);
    return (fraction_bits <= 16) ? value >> (16 - fraction_bits) : value << (fraction_bits - 16);
  endfunction

  // set up on the falling edge, written on the next rising edge
  always @(negedge ref_clk) begin
    if (cycle == 0) begin
      reg_write <= 1'b1;
      reg_address <= 3'd2;
      reg_write_data <= '1;
    end else if (cycle == 1) begin
      reg_write <= 1'b0;
      reg_address <= 3'd2;
    end else if (cycle == 2) begin
      fraction_bits = $countones(reg_read_data) - 10;
      if (fraction_bits < 0 || fraction_bits > 22)
        $fatal(1, "accumulator override reads back %0d bits", fraction_bits + 10);
      reg_write <= 1'b1;
      reg_address <= 3'd2;
      reg_write_data <= '0;
    end else if (cycle >= 3 && write_cycle.size() > 0 && cycle + 1 >= write_cycle[0]) begin
      reg_write <= 1'b1;
      reg_address <= 3'(write_address[0] == 10 ? 2 : write_address[0] == 11 ? 3 : write_address[0]);
      reg_write_data <= (write_address[0] >= 10) ? aligned(write_data[0]) : write_data[0];
      void'(write_cycle.pop_front());
      void'(write_address.pop_front());
      void'(write_data.pop_front());
    end else begin
      reg_write <= 1'b0;
      reg_address <= read_trim ? 3'd7 : 3'd6;
      reg_write_data <= '0;
    end
  end

endmodule
