// Second-order loop filter: vctrl on C2, R to vc1 on C1, preset switch to vmid.
`timescale 1ns / 1fs
module lpf_model (
  input  real  i_ctrl,
  input  real  i_c1,
  input  logic preset,
  input  real  vmid,
  input  real  extra_leakage,  // A, into vc1 on top of leak_vc1_na
  output int   segment,     // counts each change of the currents or the preset
  output real  seg_time,    // s, start of the present segment
  output real  seg_vc1,
  output real  seg_vctrl,
  output real  seg_i_c1,    // A, held over the segment
  output real  seg_i_ctrl
);
  import realock_model_pkg::*;

  initial begin
    segment    = 0;
    seg_time   = 0.0;
    seg_vc1    = 0.0;
    seg_vctrl  = 0.0;
    seg_i_c1   = 0.0;
    seg_i_ctrl = 0.0;
  end

  // Leakage counts as a constant current into vc1, like the tracking pump's.
  always @(i_ctrl or i_c1 or preset or vmid or extra_leakage) begin
    real now;
    real decay;
    real vc1;
    real vctrl;
    now = $realtime * NS;
    if (preset) begin
      vc1   = vmid;
      vctrl = vmid;
    end else begin
      decay = filter_decay(now - seg_time);
      vc1   = filter_vc1(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, now - seg_time, decay);
      vctrl = filter_vctrl(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, now - seg_time, decay);
    end
    seg_time   = now;
    seg_vc1    = vc1;
    seg_vctrl  = vctrl;
    seg_i_c1   = preset ? 0.0 : i_c1 + leak_vc1 + extra_leakage;
    seg_i_ctrl = preset ? 0.0 : i_ctrl;
    segment    = segment + 1;
  end

  // Both nodes to one voltage with the pump idle, as a transistor run starts from its preset
  task automatic set_voltage(input real v);
    seg_time   = $realtime * NS;
    seg_vc1    = v;
    seg_vctrl  = v;
    seg_i_c1   = preset ? 0.0 : leak_vc1 + extra_leakage;
    seg_i_ctrl = 0.0;
    segment    = segment + 1;
  endtask

endmodule
