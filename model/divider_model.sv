// Divider by 6, 7 or 8 with its delay, fed by the ring's count of stage 2.
`timescale 1ns / 1fs
module divider_model (
  input  logic       tap,
  input  logic       refclk,
  input  logic [1:0] nsel,
  input  real        frequency,
  input  real        shift,    // s, added to the delay
  input  real        window,   // s, width about each reference edge that resolves at random
  output int         ratio,
  output logic       div
);
  import realock_model_pkg::*;

  real last_rise;
  real ref_period;
  int  seed;

  initial begin
    div        = 1'b0;
    ratio      = 8;
    last_rise  = 0.0;
    ref_period = 0.0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    seed = seed + 17;
  end

  // The prescaler counts whole ring cycles, so the ring reports only the count that ends a
  // division and no event is simulated at the ring's rate.
  always @(nsel)
    ratio = divide_ratio(nsel);

  always @(posedge refclk) begin
    if (last_rise > 0.0)
      ref_period = $realtime * NS - last_rise;
    last_rise = $realtime * NS;
  end

  always @(tap) begin
    real now;
    real edge_time;
    real nearest;
    real high_time;
    now       = $realtime * NS;
    edge_time = now + div_delay_ps * PS + shift;
    high_time = ratio / (2.0 * frequency);

    // An edge that lands inside the window resolves to one side of the reference edge at random.
    if (window > 0.0 && ref_period > 0.0) begin
      nearest = last_rise + $floor((edge_time - last_rise) / (ref_period / 2.0) + 0.5) * ref_period / 2.0;
      if (edge_time - nearest < window / 2.0 && nearest - edge_time < window / 2.0)
        edge_time = nearest + ((($random(seed) & 1) != 0) ? 1.0 : -1.0) * PS;
    end

    if (edge_time < now)
      edge_time = now;
    fork
      begin : divided_edge
        #((edge_time - now) / NS);
        div = 1'b1;
        #(high_time / NS);
        div = 1'b0;
      end
    join_none
  end

endmodule
