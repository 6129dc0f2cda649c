// Voltage-to-current converter and band bank, as the tuning table linearised at vctrl.
`timescale 1ns / 1fs
module vtoi_model (
  input  logic [2:0] band,
  input  real        temperature,  // C
  input  int         segment,
  input  real        seg_time,
  input  real        seg_vc1,
  input  real        seg_vctrl,
  input  real        seg_i_c1,
  input  real        seg_i_ctrl,
  output real        tune_point,   // V, vctrl at which the line touches the table
  output real        tune_freq,    // Hz, free-running frequency there
  output real        tune_gain,    // Hz/V
  output int         tune_update   // counts each new line
);
  import realock_model_pkg::*;

  initial begin
    tune_point  = 0.0;
    tune_freq   = 0.0;
    tune_gain   = 0.0;
    tune_update = 0;
  end

  always @(segment or band or temperature) begin
    real vctrl;
    real dt;
    if (loaded) begin
      dt    = $realtime * NS - seg_time;
      vctrl = (dt > 0.0) ? filter_vctrl(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, dt, filter_decay(dt))
                         : seg_vctrl;
      tune_point = vctrl;
      tune_freq  = tune_frequency(band, vctrl, temperature);
      tune_gain  = tune_slope(band, vctrl, temperature);
      tune_update = tune_update + 1;
    end
  end

endmodule
