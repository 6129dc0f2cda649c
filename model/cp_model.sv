// Charge pump: currents that follow vctrl, full into vctrl in PLL mode, an eighth into vc1 during tgate.
`timescale 1ns / 1fs
module cp_model (
  input  logic ready,
  input  logic up,
  input  logic dn,
  input  logic trk_up,
  input  logic trk_dn,
  input  logic tgate,
  input  logic lowcur,
  input  int   segment,
  input  real  seg_time,
  input  real  seg_vc1,
  input  real  seg_vctrl,
  input  real  seg_i_c1,
  input  real  seg_i_ctrl,
  output real  i_ctrl,
  output real  i_c1
);
  import realock_model_pkg::*;

  localparam real REFRESH = 1.0;  // ns

  bit   pumping;
  event refresh;

  initial begin
    i_ctrl  = 0.0;
    i_c1    = 0.0;
    pumping = 1'b0;
  end

  // COMPLIANCE
  // Each side keeps its current inside the window and loses it linearly over the roll-off.
  function automatic real source_share(input real v);
    real share;
    share = (cp_vmax_v + cp_rolloff_v - v) / cp_rolloff_v;
    return (share > 1.0) ? 1.0 : (share < 0.0) ? 0.0 : share;
  endfunction

  function automatic real sink_share(input real v);
    real share;
    share = (v - cp_vmin_v + cp_rolloff_v) / cp_rolloff_v;
    return (share > 1.0) ? 1.0 : (share < 0.0) ? 0.0 : share;
  endfunction

  // CURRENT LAW
  // The circuit's amplifier forces vctrl across its reference resistor, so both pumps scale with
  // vctrl, the tracking pump too while it drives vc1. The output node sets the compliance.
  always @(up or dn or trk_up or trk_dn or tgate or lowcur or ready or refresh) begin
    real dt;
    real decay;
    real sense;
    real v;
    dt     = $realtime * NS - seg_time;
    decay  = filter_decay(dt);
    sense  = filter_vctrl(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, dt, decay);
    sense  = (sense > 0.0) ? sense : 0.0;
    i_ctrl = 0.0;
    i_c1   = 0.0;
    if (ready && lowcur && tgate && (trk_up || trk_dn)) begin
      v    = filter_vc1(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, dt, decay);
      i_c1 = sense * ((trk_up ? itrk_up_ua_per_v * source_share(v) : 0.0)
                      - (trk_dn ? itrk_dn_ua_per_v * sink_share(v) : 0.0));
    end else if (ready && !lowcur && (up || dn)) begin
      i_ctrl = sense * ((up ? icp_up_ua_per_v * source_share(sense) : 0.0)
                        - (dn ? icp_dn_ua_per_v * sink_share(sense) : 0.0));
    end
    i_ctrl  = i_ctrl * US;
    i_c1    = i_c1 * US;
    pumping = (i_ctrl != 0.0) || (i_c1 != 0.0);
  end

  // A long pump pulse is cut into steps, so the current and the compliance follow vctrl.
  always begin
    wait (pumping);
    #(REFRESH);
    if (pumping)
      -> refresh;
  end

endmodule
