// Falling-edge steering of the tracking pump from the two sampler decisions.
module realock_tracking (
  input  logic clk,
  input  logic rst_n,
  input  logic bb,
  input  logic bbpol,
  input  logic track_on,
  output logic error_early,
  output logic trk_up,
  output logic trk_dn
);

  // The samplers decide near the rising edge and hold, so their outputs are
  // stable at the falling edge. Updating the steering here also keeps it still
  // during the pump gate, which opens just after the rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_early <= 1'b0;
      trk_up      <= 1'b0;
      trk_dn      <= 1'b0;
    end else begin
      error_early <= bb ^ bbpol;
      trk_dn      <= track_on & (bb ^ bbpol);
      trk_up      <= track_on & ~(bb ^ bbpol);
    end
  end

endmodule
