`timescale 1ns/1fs

// Sense-amplifier bang-bang detector. EARLY is set at each REF edge when the
// FB edge leads it by more than the offset, with hysteresis about the
// previous decision and seeded Gaussian jitter of sigma_t on the time error.
module bbpd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  input  real  sigma_t,
  input  int   seed,
  output logic early,
  output real  lead
);
  import model_params::*;

  real     fb_last;
  longint unsigned state;

  // xorshift64* so that a run repeats exactly for one seed
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  initial begin
    early = 1'b0;
    lead = 0.0;
    fb_last = -1.0e9;
    state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    if (state == 0) state = 1;
  end

  always @(posedge fb_clk) fb_last = $realtime;

  always @(posedge ref_clk) begin
    real period;
    real sample;
    real threshold;
    period = 1.0e9 / reference_hz;
    lead = $realtime - fb_last;
    lead = lead - period * $floor(lead / period + 0.5);
    sample = lead + sigma_t * 1.0e9 * gaussian();
    threshold = bbpd_offset_s * 1.0e9 + (early ? -0.5 : 0.5) * bbpd_hysteresis_s * 1.0e9;
    early <= (sample > threshold);
  end

endmodule
