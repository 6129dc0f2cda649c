// Injection pulse, sampler clock and tracking gate, all timed from the rising reference edge.
`timescale 1ns / 1fs
module pulsegen_model (
  input  logic       refclk,
  input  logic [2:0] trim,
  input  logic [4:0] samp_trim,
  input  logic       inj_en,
  output logic       pulse,
  output logic       samp,
  output logic       tgate,
  output real        centre_time,  // s, centre of the pulse of this reference edge
  output real        samp_offset   // s, samp after its position at the centre code
);
  import realock_model_pkg::*;

  localparam real SAMP_HOLD = 2.0;  // ns

  initial begin
    pulse       = 1'b0;
    samp        = 1'b0;
    tgate       = 1'b0;
    centre_time = 0.0;
    samp_offset = 0.0;
  end

  always @(posedge refclk) begin
    centre_time = $realtime * NS + pulse_delay_ps * PS;

    // SAMPLER CLOCK
    fork
      begin : samp_edge
        logic [4:0] code;
        code = samp_trim;
        #(samp_delay_ps[code] * PS / NS);
        samp_offset = samp_shift(code);
        samp = 1'b1;
        #(SAMP_HOLD);
        samp = 1'b0;
      end
    join_none

    // TRACKING GATE
    fork
      begin : gate
        #(tgate_delay_ps * PS / NS);
        tgate = 1'b1;
        #(tgate_width_ps * PS / NS);
        tgate = 1'b0;
      end
    join_none

    // INJECTION PULSE
    // Both edges move with the width code about a fixed centre.
    fork
      begin : injection
        real width;
        width = pulse_width_ps[trim] * PS;
        #((pulse_delay_ps * PS - width / 2.0) / NS);
        if (inj_en) begin
          pulse = 1'b1;
          #(width / NS);
          pulse = 1'b0;
        end
      end
    join_none
  end

endmodule
