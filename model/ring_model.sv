`timescale 1ns/1fs

// Ring with its band bank, DAC and V-to-I. The output is the ring's phase in
// cycles, integrated at every update of VPROP and every change of band or code.
module ring_model (
  input  logic [2:0] band,
  input  logic [9:0] code,
  input  logic       enable,
  input  real        vprop,
  input  int         vprop_update,
  input  real        scale,
  output real        phase,
  output real        phase_previous,
  output real        time_now,
  output real        time_previous,
  output real        frequency,
  output int         update
);
  import model_params::*;

  real time_last;
  real vi_current;
  real vi_target_last;
  real target_last;
  logic [2:0] band_held;
  logic [9:0] code_held;

  // CLK_OUT frequency at VPROP = VREF, piecewise linear in code
  function automatic int segment(logic [9:0] value);
    int s;
    s = 0;
    while (s < ring_points - 2 && real'(value) >= ring_codes[s + 1]) s++;
    return s;
  endfunction

  function automatic real table_hz(logic [2:0] row, logic [9:0] value);
    int s;
    s = segment(value);
    return ring_hz[row][s] + (ring_hz[row][s + 1] - ring_hz[row][s])
           * (real'(value) - ring_codes[s]) / (ring_codes[s + 1] - ring_codes[s]);
  endfunction

  // The ring's gain from current follows the local slope of the table, scaled
  // so that it gives the characterised K_V at band 4 near code 512.
  function automatic real gain_hz_per_a(logic [2:0] row, logic [9:0] value);
    int s;
    real slope;
    s = segment(value);
    slope = (ring_hz[row][s + 1] - ring_hz[row][s]) / (ring_codes[s + 1] - ring_codes[s]);
    return slope / dac_lsb_hz * vprop_gain_hz_per_v / vi_gm_a_per_v;
  endfunction

  function automatic real vi_output(real v);
    real bounded;
    bounded = (v < vprop_low_v) ? vprop_low_v : (v > vprop_high_v) ? vprop_high_v : v;
    return vi_gm_a_per_v * bounded;
  endfunction

  function automatic real target_hz(real current);
    if (!enable) return 0.0;
    return scale * (table_hz(band_held, code_held) + gain_hz_per_a(band_held, code_held) * current);
  endfunction

  initial begin
    phase = 0.0;
    phase_previous = 0.0;
    time_now = 0.0;
    time_previous = 0.0;
    time_last = 0.0;
    frequency = 0.0;
    vi_current = 0.0;
    vi_target_last = 0.0;
    target_last = 0.0;
    band_held = 3'd4;
    code_held = 10'd512;
    update = 0;
  end

  // V-to-I mirror pole, then the virtual-supply pole of the band in use on the total frequency
  always @(vprop_update or band or code or enable or scale) begin
    real now;
    real h;
    real vi_target;
    real vi_area;
    real target;
    real cycles;
    now = $realtime;
    h = now - time_last;
    vi_target = vi_output(vprop);
    vi_area = 0.0;
    cycles = 0.0;
    if (h > 0.0) begin
      vi_current = lag(vi_current, vi_target_last, vi_target, h,
                       1.0e9 / (2.0 * 3.141592653589793 * mirror_pole_hz), vi_area);
      target = target_hz(vi_current);
      frequency = lag(frequency, target_last, target, h,
                      1.0e9 / (2.0 * 3.141592653589793 * supply_pole_hz[band_held]), cycles);
      phase_previous = phase;
      time_previous = time_last;
      phase = phase + cycles * 1.0e-9;
      time_now = now;
    end
    time_last = now;
    vi_target_last = vi_target;
    band_held = band;
    code_held = code;
    target_last = target_hz(vi_current);
    update++;
  end

endmodule
