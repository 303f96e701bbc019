`timescale 1ns/1fs

// Ring with its band bank, DAC and V-to-I. The output is the ring's phase in
// cycles, integrated at every update of VPROP and every change of band or code.
// A band change leaves an error on the frequency, held until the bias bypass
// ends and then decaying, which adds to the settled frequency.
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
  real lagged_hz;
  logic [2:0] band_held;
  logic [9:0] code_held;

  // band changes still decaying, newest overwriting the oldest
  localparam int HOPS = 8;
  localparam real BYPASS_CYCLES = 9.0;
  real hop_edge [HOPS];
  real hop_error [HOPS];
  real hop_tau [HOPS];
  int  hop_next;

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

  // error left by the band changes at time t, in Hz
  function automatic real hop_hz(real t);
    real sum;
    real release_time;
    sum = 0.0;
    for (int i = 0; i < HOPS; i++) begin
      release_time = hop_edge[i] + BYPASS_CYCLES * 1.0e9 / reference_hz;
      if (hop_tau[i] > 0.0 && t >= hop_edge[i])
        sum += hop_error[i] * ((t < release_time) ? 1.0 : $exp(-(t - release_time) / hop_tau[i]));
    end
    return sum;
  endfunction

  // its integral from t0 to t1, in Hz ns
  function automatic real hop_area(real t0, real t1);
    real sum;
    real release_time;
    real start;
    sum = 0.0;
    for (int i = 0; i < HOPS; i++) begin
      release_time = hop_edge[i] + BYPASS_CYCLES * 1.0e9 / reference_hz;
      start = (t0 > hop_edge[i]) ? t0 : hop_edge[i];
      if (hop_tau[i] > 0.0 && t1 > start) begin
        if (start < release_time)
          sum += hop_error[i] * (((t1 < release_time) ? t1 : release_time) - start);
        if (t1 > release_time) begin
          start = (start > release_time) ? start : release_time;
          sum += hop_error[i] * hop_tau[i] * ($exp(-(start - release_time) / hop_tau[i])
                                            - $exp(-(t1 - release_time) / hop_tau[i]));
        end
      end
    end
    return sum;
  endfunction

  initial begin
    phase = 0.0;
    phase_previous = 0.0;
    time_now = 0.0;
    time_previous = 0.0;
    time_last = 0.0;
    frequency = 0.0;
    lagged_hz = 0.0;
    vi_current = 0.0;
    vi_target_last = 0.0;
    target_last = 0.0;
    band_held = 3'd4;
    code_held = 10'd512;
    update = 0;
    hop_next = 0;
    for (int i = 0; i < HOPS; i++) begin
      hop_edge[i] = 0.0;
      hop_error[i] = 0.0;
      hop_tau[i] = 0.0;
    end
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
      lagged_hz = lag(lagged_hz, target_last, target, h,
                      1.0e9 / (2.0 * 3.141592653589793 * supply_pole_hz[band_held]), cycles);
      if (enable) cycles += hop_area(time_last, now);
      phase_previous = phase;
      time_previous = time_last;
      phase = phase + cycles * 1.0e-9;
      time_now = now;
    end

    // a band change starts its error on this edge
    if (enable && band != band_held) begin
      hop_edge[hop_next] = now;
      hop_error[hop_next] = (band > band_held) ? hop_error_hz[0] : hop_error_hz[1];
      hop_tau[hop_next] = ((band > band_held) ? hop_tau_s[0] : hop_tau_s[1]) * 1.0e9;
      hop_next = (hop_next + 1) % HOPS;
    end
    if (!enable)
      for (int i = 0; i < HOPS; i++) hop_tau[i] = 0.0;
    frequency = lagged_hz + (enable ? hop_hz(now) : 0.0);

    time_last = now;
    vi_target_last = vi_target;
    band_held = band;
    code_held = code;
    target_last = target_hz(vi_current);
    update++;
  end

endmodule
