// The two samplers: the error sign before the pulse (bb) and the lock point (bbpol).
`timescale 1ns / 1fs
module bbpd_model (
  input  logic samp,
  input  logic running,
  input  int   ratio,
  input  real  centre_time,
  input  real  samp_offset,
  input  real  phase,
  input  real  phase_time,
  input  real  frequency,
  output logic bb,
  output logic bbpol
);
  import realock_model_pkg::*;

  int seed;

  initial begin
    bb    = 1'b0;
    bbpol = 1'b0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
  end

  // DECISION
  // The sampled stage carries the whole error that the ring built up since the last pulse.
  // Its crossing reads early when it lies ahead of samp, counting the samplers' offset for
  // this N and the shift of samp from its centre code.
  always @(posedge samp)
    if (running) begin
      real at_centre;
      real nearest;
      real early;
      real noise;
      real decision;
      bit  falling;
      at_centre = phase + frequency * (centre_time - phase_time);
      nearest   = $floor(2.0 * at_centre + 0.5);
      falling   = ($rtoi(nearest) % 2) != 0;
      early     = (at_centre - nearest / 2.0) / frequency;
      noise     = (bb_noise_ps > 0.0) ? $dist_normal(seed, 0, $rtoi(bb_noise_ps * 1000.0)) * 1e-15 : 0.0;
      decision  = early + samp_offset - bb_offset_ps[ratio] * PS + noise;
      bb        = (decision > 0.0) ^ falling;
      bbpol     = falling;
    end

endmodule
