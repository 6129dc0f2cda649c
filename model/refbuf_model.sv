// Reference buffer: the pad clock delayed to refclk.
`timescale 1ns / 1fs
module refbuf_model (
  input  logic ref_in,
  output logic refclk
);
  import realock_model_pkg::*;

  initial refclk = 1'b0;

  always @(ref_in)
    refclk <= #(refbuf_delay_ps * PS / NS) ref_in;

endmodule
