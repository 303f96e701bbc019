`timescale 1ns/1ps

module pll_registers #(
  parameter int FRACTION = 12
) (
  input  logic                ref_clk,
  input  logic                reset_n,
  input  logic                write,
  input  logic [2:0]          address,
  // Bits above the widest field are written and ignored.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]         write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]         read_data,

  input  logic                lock,
  input  logic                loss_of_lock,
  input  logic                cal_fail,
  input  logic [2:0]          state,
  input  logic [5:0]          trim_pump,
  input  logic [1:0]          trim_m,
  input  logic [3:0]          trim_k,
  input  logic [2:0]          trim_band,
  input  logic [9:0]          trim_preset,

  output logic                enable,
  output logic [1:0]          ratio,
  output logic                restart,
  output logic                manual,
  output logic                resume,
  output logic                override_written,
  output logic [2:0]          band_override,
  output logic [FRACTION+9:0] accumulator_override,
  output logic [FRACTION-1:0] dsm_override,
  output logic [5:0]          pump_override,
  output logic [1:0]          m_override,
  output logic [3:0]          k_override
);

  localparam int WIDTH = FRACTION + 10;

  // Restart and resume read back as written for one cycle and then clear, so
  // the sequencer on the falling edge sees each exactly once.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable               <= 1'b1;
      ratio                <= 2'd2;
      restart              <= 1'b0;
      manual               <= 1'b0;
      resume               <= 1'b0;
      override_written     <= 1'b0;
      band_override        <= 3'd4;
      accumulator_override <= WIDTH'(512) << FRACTION;
      dsm_override         <= '0;
      pump_override        <= 6'd26;
      m_override           <= 2'd2;
      k_override           <= 4'd9;
    end else begin
      restart          <= 1'b0;
      resume           <= 1'b0;
      override_written <= 1'b0;
      if (write) begin
        case (address)
          3'd0: begin
            enable  <= write_data[0];
            ratio   <= write_data[2:1];
            restart <= write_data[3];
            manual  <= write_data[4];
            resume  <= write_data[5];
          end
          3'd1: band_override <= write_data[2:0];
          3'd2: accumulator_override <= write_data[WIDTH-1:0];
          3'd3: dsm_override <= write_data[FRACTION-1:0];
          3'd4: pump_override <= write_data[5:0];
          3'd5: begin
            m_override <= write_data[1:0];
            k_override <= write_data[7:4];
          end
          default: ;
        endcase
        override_written <= (address >= 3'd1) && (address <= 3'd5);
      end
    end
  end

  always_comb begin
    read_data = '0;
    case (address)
      3'd0: read_data[5:0] = {resume, manual, restart, ratio, enable};
      3'd1: read_data[2:0] = band_override;
      3'd2: read_data[WIDTH-1:0] = accumulator_override;
      3'd3: read_data[FRACTION-1:0] = dsm_override;
      3'd4: read_data[5:0] = pump_override;
      3'd5: read_data[7:0] = {k_override, 2'b00, m_override};
      3'd6: read_data[6:0] = {state, 1'b0, cal_fail, loss_of_lock, lock};
      3'd7: read_data = {2'b00, trim_preset, 1'b0, trim_band, trim_k, 2'b00, trim_m, 2'b00, trim_pump};
      default: ;
    endcase
  end

endmodule
