// Real-number model of realock wrapped around its control logic.
`timescale 1ns / 1fs
module realock_model (
  input  logic       en,
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       phases_on,   // draws the four output phases
  input  real        temperature, // C
  input  real        detune,      // relative step of the ring frequency
  input  real        div_shift,   // s
  input  real        div_window,  // s
  input  real        extra_leakage, // A, into vc1 on top of leak_vc1_na
  output logic       ph0,
  output logic       ph90,
  output logic       ph180,
  output logic       ph270,
  output logic       lock,
  output logic       cal_fail,
  output logic [7:0] rdata
);
  import realock_model_pkg::*;

  // STATE CODES OF THE LOGIC
  localparam int ST_IDLE        = 0;
  localparam int ST_RESET       = 1;
  localparam int ST_BIAS_WAIT   = 2;
  localparam int ST_BAND_SEARCH = 3;
  localparam int ST_PLL_ACQ     = 4;
  localparam int ST_INJ_ON      = 5;
  localparam int ST_LOCKED      = 6;
  localparam int ST_PLL_LOCKED  = 7;
  localparam int ST_CAL_FAIL    = 8;
  localparam int ST_SAMP_CAL    = 9;

  // The specification's 20 us at the 100 MHz reference, held as reference cycles so that the
  // band cases, which move the reference, keep the same count.
  localparam real LOCK_CYCLE_LIMIT = 2000.0;

  logic       ready;
  logic       refclk;
  logic       div;
  logic       bb;
  logic       bbpol;
  logic [2:0] band;
  logic [2:0] trim;
  logic [4:0] samp_trim;
  logic       samp_cal_fail;
  logic [1:0] nsel;
  logic       inj_en;
  logic       pfd_en;
  logic       lowcur;
  logic       trk_up;
  logic       trk_dn;
  logic       preset;
  logic       kick;
  logic       pulse;
  logic       samp;
  logic       tgate;
  logic       up;
  logic       dn;
  logic       running;
  logic       tap;
  real        vmid;
  real        centre_time;
  real        samp_offset;
  real        i_ctrl;
  real        i_c1;
  int         segment;
  real        seg_time;
  real        seg_vc1;
  real        seg_vctrl;
  real        seg_i_c1;
  real        seg_i_ctrl;
  real        tune_point;
  real        tune_freq;
  real        tune_gain;
  int         tune_update;
  int         ratio;
  real        phase;
  real        phase_time;
  real        frequency;
  real        pre_error;
  int         injections;

  // PARAMETERS
  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "no +params=FILE given");
    load_parameters(file);
  end

  // LOGIC
  realock_ctrl logic_core (
    .refclk        (refclk),
    .rst_n         (rst_n),
    .div           (div),
    .bb            (bb),
    .bbpol         (bbpol),
    .wr_en         (wr_en),
    .addr          (addr),
    .wdata         (wdata),
    .band          (band),
    .trim          (trim),
    .nsel          (nsel),
    .inj_en        (inj_en),
    .pfd_en        (pfd_en),
    .lowcur        (lowcur),
    .trk_up        (trk_up),
    .trk_dn        (trk_dn),
    .preset        (preset),
    .kick          (kick),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .rdata         (rdata),
    .samp_trim     (samp_trim),
    .samp_cal_fail (samp_cal_fail)
  );

  // ANALOG BLOCKS
  bias_model bias (.en, .ready, .vmid);

  refbuf_model reference (.ref_in, .refclk);

  pulsegen_model pulses (.refclk, .trim, .samp_trim, .inj_en, .pulse, .samp, .tgate, .centre_time,
                         .samp_offset);

  pfd_model detector (.refclk, .div, .pfd_en, .up, .dn);

  cp_model pump (.ready, .up, .dn, .trk_up, .trk_dn, .tgate, .lowcur, .segment, .seg_time, .seg_vc1,
                 .seg_vctrl, .seg_i_c1, .seg_i_ctrl, .i_ctrl, .i_c1);

  lpf_model filter (.i_ctrl, .i_c1, .preset, .vmid, .extra_leakage, .segment, .seg_time, .seg_vc1,
                    .seg_vctrl, .seg_i_c1, .seg_i_ctrl);

  vtoi_model tuning (.band, .temperature, .segment, .seg_time, .seg_vc1, .seg_vctrl, .seg_i_c1,
                     .seg_i_ctrl, .tune_point, .tune_freq, .tune_gain, .tune_update);

  ringcore_model ring (.ready, .kick, .pulse, .trim, .ratio, .centre_time, .segment, .seg_time,
                       .seg_vc1, .seg_vctrl, .seg_i_c1, .seg_i_ctrl, .tune_point, .tune_freq,
                       .tune_gain, .tune_update, .detune, .running, .tap, .phase, .phase_time, .frequency,
                       .pre_error, .injections);

  divider_model divider (.tap, .refclk, .nsel, .frequency, .shift(div_shift), .window(div_window),
                         .ratio, .div);

  bbpd_model samplers (.samp, .running, .ratio, .centre_time, .samp_offset, .phase, .phase_time,
                       .frequency, .bb, .bbpol);

  outbuf_model buffers (.enable(phases_on), .running, .phase, .phase_time, .frequency, .ph0, .ph90,
                        .ph180, .ph270);

  // PRESENT VALUES
  function automatic real vctrl_now();
    real dt;
    dt = $realtime * NS - seg_time;
    return filter_vctrl(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, dt, filter_decay(dt));
  endfunction

  function automatic real vc1_now();
    real dt;
    dt = $realtime * NS - seg_time;
    return filter_vc1(seg_vc1, seg_vctrl, seg_i_c1, seg_i_ctrl, dt, filter_decay(dt));
  endfunction

  real ref_period = 0.0;
  real ref_rise   = 0.0;

  always @(posedge refclk) begin
    if (ref_rise > 0.0)
      ref_period = $realtime * NS - ref_rise;
    ref_rise = $realtime * NS;
  end

  function automatic real target_frequency();
    return (ref_period > 0.0) ? ratio / ref_period : 0.0;
  endfunction

  // ASSERTIONS
  int  assertion_failures = 0;
  int  cycle = 0;
  int  write_cycle = -10;
  int  state_now = ST_IDLE;
  real start_time = -1.0;
  real lock_time = -1.0;
  real cal_error = 0.0;     // s, samp after calibration against the samplers' balance
  int  calibrations = 0;
  int  band_searches = 0;

  // A sampler offset at the end of the trim range may cost a failed attempt, which the plan
  // accepts there, so such a case turns the lock time assertion off.
  bit  lock_limited = !$test$plusargs("no_lock_limit");

  task automatic fail(input string message);
    assertion_failures++;
    $display("# assertion at %0.3f us: %s", $realtime * NS / US, message);
  endtask

  function automatic bit step_allowed(input int from, input int to, input bit after_write);
    if (to == ST_IDLE)
      return 1'b1;
    if (after_write && (to == ST_BAND_SEARCH || to == ST_PLL_ACQ || to == ST_INJ_ON))
      return 1'b1;
    case (from)
      ST_IDLE:        return to == ST_RESET || to == ST_PLL_ACQ || to == ST_INJ_ON;
      ST_RESET:       return to == ST_BIAS_WAIT;
      ST_BIAS_WAIT:   return to == ST_BAND_SEARCH;
      ST_BAND_SEARCH: return to == ST_PLL_ACQ || to == ST_CAL_FAIL;
      ST_PLL_ACQ:     return to == ST_SAMP_CAL || to == ST_PLL_LOCKED || to == ST_BAND_SEARCH
                             || (to == ST_INJ_ON && (logic_core.samp_override_en || logic_core.mode == 2'd2));
      ST_SAMP_CAL:    return to == ST_INJ_ON || to == ST_PLL_ACQ;
      ST_INJ_ON:      return to == ST_LOCKED || to == ST_PLL_ACQ;
      ST_LOCKED:      return to == ST_PLL_ACQ || to == ST_INJ_ON;
      ST_PLL_LOCKED:  return to == ST_PLL_ACQ;
      default:        return 1'b0;
    endcase
  endfunction

  // Nearest band at vmid, within one count of the 64-cycle search
  task automatic check_band();
    real target;
    real chosen;
    real best;
    real f;
    target = target_frequency();
    chosen = tune_frequency(band, vmid_v, temperature);
    best   = chosen;
    for (int b = 0; b < BANDS; b++) begin
      f = tune_frequency(b, vmid_v, temperature);
      if ((f > target ? f - target : target - f) < (best > target ? best - target : target - best))
        best = f;
    end
    band_searches++;
    if ((chosen > target ? chosen - target : target - chosen)
        > (best > target ? best - target : target - best) + target / 64.0)
      fail($sformatf("band search kept band %0d at %0.1f MHz for %0.1f MHz, a nearer band runs at %0.1f MHz",
                     band, chosen / 1e6, target / 1e6, best / 1e6));
  endtask

  task automatic check_window();
    real v;
    v = vctrl_now();
    if (v < cp_vmin_v || v > cp_vmax_v)
      fail($sformatf("vctrl %0.3f V outside the pump's window on leaving PLL_ACQ", v));
  endtask

  task automatic check_calibration();
    real limit;
    cal_error = samp_shift(samp_trim) - bb_offset_ps[ratio] * PS;
    limit     = samp_step() / 2.0 + 2.0 * bb_noise_ps * PS;
    calibrations++;
    if (cal_error > limit || cal_error < -limit)
      fail($sformatf("samp_trim %0d leaves samp %0.1f ps from the samplers' balance", samp_trim,
                     cal_error / PS));
  endtask

  always @(posedge refclk) begin
    cycle++;
    if (wr_en)
      write_cycle = cycle;
  end

  always @(logic_core.state_code) begin
    int to;
    to = logic_core.state_code;
    if (!step_allowed(state_now, to, cycle - write_cycle <= 3))
      fail($sformatf("state %0d follows state %0d", to, state_now));
    if (state_now == ST_BAND_SEARCH && to == ST_PLL_ACQ && !logic_core.override_en)
      check_band();
    if (state_now == ST_PLL_ACQ && to != ST_BAND_SEARCH && to != ST_IDLE)
      check_window();
    // samp_trim is registered from the search's code, so it shows the kept code one reference
    // cycle after SAMP_CAL ends.
    if (state_now == ST_SAMP_CAL && to == ST_INJ_ON && !logic_core.samp_override_en)
      fork
        begin
          repeat (2) @(negedge refclk);
          check_calibration();
        end
      join_none
    if (state_now == ST_IDLE && to == ST_RESET) begin
      start_time = $realtime * NS;
      lock_time  = -1.0;
    end
    if (to == ST_LOCKED && start_time >= 0.0 && lock_time < 0.0) begin
      lock_time = $realtime * NS - start_time;
      if (lock_time / ref_period > LOCK_CYCLE_LIMIT && lock_limited)
        fail($sformatf("lock after %0.2f us (%0.0f reference cycles)", lock_time / US,
                       lock_time / ref_period));
    end
    state_now = to;
  end

endmodule
