// Tri-state phase-frequency detector with its reset delay.
`timescale 1ns / 1fs
module pfd_model (
  input  logic refclk,
  input  logic div,
  input  logic pfd_en,
  output logic up,
  output logic dn
);
  import realock_model_pkg::*;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge refclk)
    if (pfd_en)
      up = 1'b1;

  always @(posedge div)
    if (pfd_en)
      dn = 1'b1;

  always @(posedge (up && dn)) begin
    #(pfd_reset_ps * PS / NS);
    up = 1'b0;
    dn = 1'b0;
  end

  always @(negedge pfd_en) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
