// Beta-multiplier bias: references ready after the start time, and the filter's preset level.
`timescale 1ns / 1fs
module bias_model (
  input  logic en,
  output logic ready,
  output real  vmid
);
  import realock_model_pkg::*;

  initial begin
    ready = 1'b0;
    vmid  = 0.0;
  end

  always begin
    wait (loaded && en);
    #(bias_start_us * US / NS);
    if (en) begin
      ready = 1'b1;
      vmid  = vmid_v;
    end
    wait (!en);
    ready = 1'b0;
    vmid  = 0.0;
  end

endmodule
