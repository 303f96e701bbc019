`timescale 1ns/1fs

package model_params;

  localparam int MAX_POINTS = 16;

  real reference_hz;
  int  ring_points;
  real ring_codes [MAX_POINTS];
  real ring_hz [8][MAX_POINTS];
  real vprop_gain_hz_per_v;
  real vprop_low_v;
  real vprop_high_v;
  real vi_gm_a_per_v;
  real vi_rest_a;
  real dac_lsb_a;
  real dac_lsb_hz;
  real pump_up_a [64];
  real pump_down_a [64];
  real r_ohm;
  real c2_f;
  real bbpd_offset_s;
  real bbpd_hysteresis_s;
  real pfd_reset_s;
  real mirror_pole_hz;
  real supply_pole_hz [8];
  real divider_delay_s;
  real divider_max_hz;
  real hop_error_hz [2];
  real hop_tau_s [2];

  // every line of the file starts with the name of its quantity, in this
  // order, so a file from another writer fails here and not in the loop
  function automatic void expect_name(int fd, string wanted);
    string name;
    int count;
    count = $fscanf(fd, "%s", name);
    if (count != 1 || name != wanted)
      $fatal(1, "parameter file: expected %s, found '%s'", wanted, name);
  endfunction

  function automatic real next_value(int fd, string wanted);
    real value;
    int count;
    count = $fscanf(fd, "%f", value);
    if (count != 1)
      $fatal(1, "parameter file: value of %s missing", wanted);
    return value;
  endfunction

  function automatic void load(string path);
    int fd;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "parameter file %s cannot be opened", path);

    expect_name(fd, "reference_hz");
    reference_hz = next_value(fd, "reference_hz");
    expect_name(fd, "ring_codes");
    ring_points = int'(next_value(fd, "ring_codes"));
    if (ring_points < 2 || ring_points > MAX_POINTS)
      $fatal(1, "parameter file: %0d ring codes", ring_points);
    for (int i = 0; i < ring_points; i++) ring_codes[i] = next_value(fd, "ring_codes");
    for (int band = 0; band < 8; band++) begin
      expect_name(fd, $sformatf("ring_hz_%0d", band));
      for (int i = 0; i < ring_points; i++) ring_hz[band][i] = next_value(fd, "ring_hz");
    end
    expect_name(fd, "vprop_gain_hz_per_v");
    vprop_gain_hz_per_v = next_value(fd, "vprop_gain_hz_per_v");
    expect_name(fd, "vprop_range_v");
    vprop_low_v = next_value(fd, "vprop_range_v");
    vprop_high_v = next_value(fd, "vprop_range_v");
    expect_name(fd, "vi_gm_a_per_v");
    vi_gm_a_per_v = next_value(fd, "vi_gm_a_per_v");
    expect_name(fd, "vi_rest_a");
    vi_rest_a = next_value(fd, "vi_rest_a");
    expect_name(fd, "dac_lsb_a");
    dac_lsb_a = next_value(fd, "dac_lsb_a");
    expect_name(fd, "dac_lsb_hz");
    dac_lsb_hz = next_value(fd, "dac_lsb_hz");
    expect_name(fd, "pump_up_a");
    foreach (pump_up_a[i]) pump_up_a[i] = next_value(fd, "pump_up_a");
    expect_name(fd, "pump_down_a");
    foreach (pump_down_a[i]) pump_down_a[i] = next_value(fd, "pump_down_a");
    expect_name(fd, "r_ohm");
    r_ohm = next_value(fd, "r_ohm");
    expect_name(fd, "c2_f");
    c2_f = next_value(fd, "c2_f");
    expect_name(fd, "bbpd_offset_s");
    bbpd_offset_s = next_value(fd, "bbpd_offset_s");
    expect_name(fd, "bbpd_hysteresis_s");
    bbpd_hysteresis_s = next_value(fd, "bbpd_hysteresis_s");
    expect_name(fd, "pfd_reset_s");
    pfd_reset_s = next_value(fd, "pfd_reset_s");
    expect_name(fd, "mirror_pole_hz");
    mirror_pole_hz = next_value(fd, "mirror_pole_hz");
    expect_name(fd, "supply_pole_hz");
    foreach (supply_pole_hz[band]) supply_pole_hz[band] = next_value(fd, "supply_pole_hz");
    expect_name(fd, "divider_delay_s");
    divider_delay_s = next_value(fd, "divider_delay_s");
    expect_name(fd, "divider_max_hz");
    divider_max_hz = next_value(fd, "divider_max_hz");
    expect_name(fd, "hop_error_hz");
    foreach (hop_error_hz[i]) hop_error_hz[i] = next_value(fd, "hop_error_hz");
    expect_name(fd, "hop_tau_s");
    foreach (hop_tau_s[i]) begin
      hop_tau_s[i] = next_value(fd, "hop_tau_s");
      if (!(hop_tau_s[i] > 0.0)) $fatal(1, "parameter file: hop_tau_s must be positive");
    end
    expect_name(fd, "end");
    $fclose(fd);
  endfunction

  // first-order lag driven by an input that moves linearly from u0 to u1
  // over h; returns the output at the end and adds its integral to area
  function automatic real lag(real x0, real u0, real u1, real h, real tau,
                              inout real area);
    real slope;
    real decay;
    if (h <= 0.0) return x0;
    slope = (u1 - u0) / h;
    decay = $exp(-h / tau);
    area += u0 * h + slope * h * h / 2.0 - slope * tau * h
            + (x0 - u0 + slope * tau) * tau * (1.0 - decay);
    return u1 - slope * tau + (x0 - u0 + slope * tau) * decay;
  endfunction

endpackage
