// Output buffers: the four phases, drawn from the ring's phase when enabled.
`timescale 1ns / 1fs
module outbuf_model (
  input  logic enable,
  input  logic running,
  input  real  phase,
  input  real  phase_time,
  input  real  frequency,
  output logic ph0,
  output logic ph90,
  output logic ph180,
  output logic ph270
);
  import realock_model_pkg::*;

  initial begin
    ph0   = 1'b0;
    ph90  = 1'b0;
    ph180 = 1'b0;
    ph270 = 1'b0;
  end

  // Edges follow the ring at quarter cycles, which costs four events per output period,
  // so the buffers stay off in the long cases.
  always begin
    real now;
    real present;
    real next_quarter;
    int  quarter;
    wait (loaded && enable && running && frequency > 0.0);
    now          = $realtime * NS;
    present      = phase + frequency * (now - phase_time);
    next_quarter = $floor(present * 4.0 + 1e-9) + 1.0;
    fork
      #((next_quarter / 4.0 - present) / frequency / NS + 1e-6);
      @(phase_time);
    join_any
    disable fork;
    now     = $realtime * NS;
    present = phase + frequency * (now - phase_time);
    if (present * 4.0 >= next_quarter - 1e-6) begin
      quarter = $rtoi(next_quarter) % 4;
      ph0   <= #(outbuf_delay_ps * PS / NS) (quarter == 0 || quarter == 1);
      ph90  <= #(outbuf_delay_ps * PS / NS) (quarter == 1 || quarter == 2);
      ph180 <= #(outbuf_delay_ps * PS / NS) (quarter == 2 || quarter == 3);
      ph270 <= #(outbuf_delay_ps * PS / NS) (quarter == 3 || quarter == 0);
    end
  end

endmodule
