`timescale 1ns/1ps

module pll_logic (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        early,
  input  logic        reset_n,
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  output logic [9:0]  code,
  output logic [31:1] dac_unary,
  output logic [4:0]  dac_lsb,
  output logic [2:0]  band,
  output logic [5:0]  pump,
  output logic [1:0]  sel,
  output logic        en_bias,
  output logic        bias_fast,
  output logic        en_pump,
  output logic        en_div,
  output logic        en_out,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail
);

  localparam int FRACTION = 12;
  localparam int WIDTH = FRACTION + 10;

  // The band bank's 100 uA step over the DAC LSB of 0.1436 uA is 696 codes,
  // and the characterised ring needs 686 to 703 by band and direction.
  localparam int BAND_STEP = 695;

  logic                enable;
  logic [1:0]          ratio;
  logic                restart;
  logic                manual;
  logic                resume;
  logic                override_written;
  logic [2:0]          band_override;
  logic [WIDTH-1:0]    accumulator_override;
  logic [FRACTION-1:0] dsm_override;
  logic [5:0]          pump_override;
  logic [1:0]          m_override;
  logic [3:0]          k_override;
  logic [2:0]          state;
  logic [11:0]         count_now;
  logic                detector_lock;
  logic                detector_error;
  logic                detector_enable;
  logic                detector_restart;
  logic                trim_start;
  logic [11:0]         count_low;
  logic [11:0]         count_high;
  logic                trim_done;
  logic [1:0]          trim_m;
  logic [3:0]          trim_k;
  logic [5:0]          trim_pump;
  logic [9:0]          trim_preset;
  logic                trim_low;
  logic                trim_high;
  logic                trim_gain_fail;
  logic                trim_pump_fail;
  logic [2:0]          result_band;
  logic [9:0]          result_preset;
  logic                load;
  logic [WIDTH-1:0]    load_accumulator;
  logic [FRACTION-1:0] load_dsm;
  logic                integrate;
  logic                boost;
  logic [1:0]          gain_m;
  logic [3:0]          gain_k;
  logic                clamp;
  logic                hop_up;
  logic                hop_down;

  assign sel     = ratio;
  assign lock    = detector_lock;
  assign dac_lsb = code[4:0];

  pll_registers #(.FRACTION (FRACTION)) registers (
    .ref_clk              (ref_clk),
    .reset_n              (reset_n),
    .write                (reg_write),
    .address              (reg_address),
    .write_data           (reg_write_data),
    .read_data            (reg_read_data),
    .lock                 (lock),
    .loss_of_lock         (loss_of_lock),
    .cal_fail             (cal_fail),
    .state                (state),
    .trim_pump            (trim_pump),
    .trim_m               (trim_m),
    .trim_k               (trim_k),
    .trim_band            (result_band),
    .trim_preset          (result_preset),
    .enable               (enable),
    .ratio                (ratio),
    .restart              (restart),
    .manual               (manual),
    .resume               (resume),
    .override_written     (override_written),
    .band_override        (band_override),
    .accumulator_override (accumulator_override),
    .dsm_override         (dsm_override),
    .pump_override        (pump_override),
    .m_override           (m_override),
    .k_override           (k_override)
  );

  pll_sequencer #(.FRACTION (FRACTION)) sequencer (
    .ref_clk              (ref_clk),
    .reset_n              (reset_n),
    .enable               (enable),
    .restart              (restart),
    .manual               (manual),
    .resume               (resume),
    .override_written     (override_written),
    .band_override        (band_override),
    .accumulator_override (accumulator_override),
    .dsm_override         (dsm_override),
    .pump_override        (pump_override),
    .m_override           (m_override),
    .k_override           (k_override),
    .count_now            (count_now),
    .code                 (code),
    .early                (early),
    .detector_error       (detector_error),
    .trim_start           (trim_start),
    .count_low            (count_low),
    .count_high           (count_high),
    .trim_done            (trim_done),
    .trim_m               (trim_m),
    .trim_k               (trim_k),
    .trim_pump            (trim_pump),
    .trim_preset          (trim_preset),
    .trim_low             (trim_low),
    .trim_high            (trim_high),
    .trim_gain_fail       (trim_gain_fail),
    .trim_pump_fail       (trim_pump_fail),
    .load                 (load),
    .load_accumulator     (load_accumulator),
    .load_dsm             (load_dsm),
    .integrate            (integrate),
    .boost                (boost),
    .gain_m               (gain_m),
    .gain_k               (gain_k),
    .hop_up               (hop_up),
    .hop_down             (hop_down),
    .state                (state),
    .band                 (band),
    .pump                 (pump),
    .en_bias              (en_bias),
    .bias_fast            (bias_fast),
    .en_pump              (en_pump),
    .en_div               (en_div),
    .en_out               (en_out),
    .detector_enable      (detector_enable),
    .detector_restart     (detector_restart),
    .loss_of_lock         (loss_of_lock),
    .cal_fail             (cal_fail),
    .result_band          (result_band),
    .result_preset        (result_preset)
  );

  pll_trim trim (
    .ref_clk     (ref_clk),
    .reset_n     (reset_n),
    .start       (trim_start),
    .ratio       (ratio),
    .count_low   (count_low),
    .count_high  (count_high),
    .done        (trim_done),
    .gain_m      (trim_m),
    .gain_k      (trim_k),
    .pump_code   (trim_pump),
    .preset      (trim_preset),
    .preset_low  (trim_low),
    .preset_high (trim_high),
    .gain_fail   (trim_gain_fail),
    .pump_fail   (trim_pump_fail)
  );

  pll_integral #(.FRACTION (FRACTION), .BAND_STEP (BAND_STEP)) integral (
    .ref_clk          (ref_clk),
    .reset_n          (reset_n),
    .load             (load),
    .load_accumulator (load_accumulator),
    .load_dsm         (load_dsm),
    .integrate        (integrate),
    .boost            (boost),
    .early            (early),
    .gain_m           (gain_m),
    .gain_k           (gain_k),
    .hop_up           (hop_up),
    .hop_down         (hop_down),
    .code             (code),
    .dac_unary        (dac_unary),
    .clamp            (clamp)
  );

  pll_fb_counter #(.WIDTH (12)) counter (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .reset_n (reset_n),
    .count   (count_now)
  );

  pll_lock #(.COUNT_WIDTH (12)) detector (
    .ref_clk   (ref_clk),
    .reset_n   (reset_n),
    .enable    (detector_enable),
    .restart   (detector_restart),
    .count_now (count_now),
    .early     (early),
    .clamp     (clamp),
    .lock      (detector_lock),
    .error     (detector_error)
  );

endmodule
