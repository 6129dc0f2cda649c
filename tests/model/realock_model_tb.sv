`timescale 1ns / 1fs

module realock_model_tb;
  import realock_model_pkg::*;

  // REGISTER MAP
  localparam logic [3:0] ADDR_CTRL        = 4'h0;
  localparam logic [3:0] ADDR_NSEL        = 4'h1;
  localparam logic [3:0] ADDR_TRIM6       = 4'h2;
  localparam logic [3:0] ADDR_SAMP_TRIM   = 4'h5;
  localparam logic [3:0] ADDR_STATE       = 4'h8;
  localparam logic [3:0] ADDR_STATUS      = 4'h9;
  localparam logic [3:0] ADDR_LOSS        = 4'hA;
  localparam logic [3:0] ADDR_SAMP_STATUS = 4'hB;

  localparam int MODE_AUTO = 0;
  localparam int MODE_PLL  = 1;
  localparam int MODE_INJ  = 2;

  localparam int STATUS_LOCK     = 3;
  localparam int STATUS_CAL_FAIL = 4;
  localparam int STATUS_PLL_MODE = 5;
  localparam int SAMP_FAIL       = 5;
  localparam int SAMP_OVERRIDE   = 5;

  // STATE CODES
  localparam int ST_IDLE        = 0;
  localparam int ST_BAND_SEARCH = 3;
  localparam int ST_PLL_ACQ     = 4;
  localparam int ST_INJ_ON      = 5;
  localparam int ST_LOCKED      = 6;
  localparam int ST_PLL_LOCKED  = 7;
  localparam int ST_CAL_FAIL    = 8;
  localparam int ST_SAMP_CAL    = 9;

  logic       en          = 1'b0;
  logic       ref_in      = 1'b0;
  logic       rst_n       = 1'b0;
  logic       wr_en       = 1'b0;
  logic [3:0] addr        = ADDR_STATE;
  logic [7:0] wdata       = 8'd0;
  logic       phases_on   = 1'b0;
  real        temperature = 27.0;
  real        detune      = 0.0;
  real        div_shift   = 0.0;
  real        div_window  = 0.0;
  real        extra_leakage = 0.0;
  logic       ph0;
  logic       ph90;
  logic       ph180;
  logic       ph270;
  logic       lock;
  logic       cal_fail;
  logic [7:0] rdata;

  realock_model dut (.*);

  // REFERENCE
  real fref = 100e6;

  initial begin
    real fref_mhz;
    if ($value$plusargs("fref_mhz=%f", fref_mhz))
      fref = fref_mhz * 1e6;
    if (fref < 10e6 || fref > 500e6)
      $fatal(1, "reference of %0.3f MHz is outside 10 to 500 MHz", fref / 1e6);
    forever #(0.5 / fref / NS) ref_in = ~ref_in;
  end

  // CHECKS
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("# check failed at %0.3f us: %s", $realtime * NS / US, name);
    end
  endtask

  // MONITORS
  int  lock_drops     = 0;
  int  locked_entries = 0;
  int  failed_attempts = 0;
  int  trk_up_count   = 0;
  int  state_prev     = ST_IDLE;
  bit  watch_lock     = 1'b0;

  always @(negedge lock)
    if (watch_lock)
      lock_drops++;

  always @(dut.logic_core.state_code) begin
    if (dut.logic_core.state_code == ST_LOCKED)
      locked_entries++;
    if ((state_prev == ST_SAMP_CAL || state_prev == ST_INJ_ON) && dut.logic_core.state_code == ST_PLL_ACQ)
      failed_attempts++;
    state_prev = dut.logic_core.state_code;
  end

  always @(posedge dut.trk_up)
    trk_up_count++;

  // First injection after the hand-over
  real handover_error = 0.0;
  int  handover_point = -1;

  always @(dut.injections)
    if (handover_point < 0) begin
      handover_error = dut.pre_error;
      handover_point = dut.bbpol;
    end

  bit trace = $test$plusargs("trace");

  always @(dut.logic_core.state_code)
    if (trace)
      $display("# %0.3f us: state %0d, band %0d, samp_trim %0d, vctrl %0.4f V, error %0.2f ps",
               $realtime * NS / US, dut.logic_core.state_code, dut.band, dut.samp_trim,
               dut.vctrl_now(), dut.pre_error / PS);

  // HELPERS
  function automatic int state();
    return dut.logic_core.state_code;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge dut.refclk);
    #1;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge dut.refclk);
    addr  = address;
    wdata = value;
    wr_en = 1'b1;
    @(negedge dut.refclk);
    wr_en = 1'b0;
    addr  = ADDR_STATE;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge dut.refclk);
    addr = address;
    #1;
    value = rdata;
    addr = ADDR_STATE;
  endtask

  function automatic logic [7:0] control(input int mode, input bit override = 1'b0,
                                         input int band = 0);
    return 8'(1 | (mode << 1) | (int'(override) << 3) | (band << 4));
  endfunction

  function automatic logic [1:0] nsel_for(input int n);
    return 2'(n - 6);
  endfunction

  // Waits for a state and returns the cycles taken, or -1 past the limit
  task automatic wait_state(input int code, input int limit, output int taken);
    taken = 0;
    while (state() != code && taken < limit) begin
      @(posedge dut.refclk);
      #1;
      taken++;
    end
    if (state() != code)
      taken = -1;
  endtask

  task automatic power_up(input int n);
    en    = 1'b1;
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    write_register(ADDR_NSEL, 8'(nsel_for(n)));
  endtask

  task automatic cold_start(input int n, input int limit, output int taken);
    power_up(n);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    wait_state(ST_LOCKED, limit, taken);
    watch_lock = 1'b1;
  endtask

  // Holds for a number of cycles and reports whether lock stayed up
  task automatic hold_lock(input int count, input string name);
    int drops;
    drops = lock_drops;
    cycles(count);
    check(lock && lock_drops == drops, name);
  endtask

  // Printed only after a lock, so that a caller finds no figure for a run that never locked
  task automatic report_lock_time();
    if (dut.lock_time >= 0.0)
      $display("lock_time_us = %0.3f", dut.lock_time / US);
    else
      $display("# no injection lock after the cold start");
  endtask

  task automatic report_calibration();
    if (dut.calibrations > 0)
      $display("cal_error_ps = %0.3f", dut.cal_error / PS);
    else
      $display("# no calibration completed");
  endtask

  function automatic real band_vmid(input int band, input real temp_c);
    return tune_frequency(band, vmid_v, temp_c);
  endfunction

  // CASES

  task automatic case_cold_start();
    int n;
    int taken;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    cold_start(n, 4000, taken);
    check(taken >= 0, $sformatf("cold start at N = %0d reaches LOCKED", n));
    hold_lock(300, "lock holds for 300 cycles");
    $display("locked_held = %0d", taken >= 0 && lock_drops == 0 && state() == ST_LOCKED);
    check(dut.pre_error < 10 * PS && dut.pre_error > -10 * PS, "error before the pulse settles within 10 ps");
    report_lock_time();
    report_calibration();
    $display("handover_error_ps = %0.3f", handover_error / PS);
    $display("handover_point = %0d", handover_point);
    $display("lock_point = %0d", dut.bbpol);
    $display("band = %0d", dut.band);
    $display("pre_error_ps = %0.3f", dut.pre_error / PS);
  endtask

  task automatic case_band_target();
    int n;
    int taken;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    cold_start(n, 6000, taken);
    check(taken >= 0, $sformatf("lock at %0.2f MHz", n * fref / 1e6));
    hold_lock(200, "lock holds for 200 cycles");
    $display("band = %0d", dut.band);
    $display("vctrl_v = %0.4f", dut.vctrl_now());
    report_lock_time();
  endtask

  // Search and PLL acquisition alone, as far as the hand-over to SAMP_CAL
  task automatic case_search_handover();
    int  n;
    int  taken;
    real start;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    start = $realtime;
    power_up(n);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    taken = 0;
    while (state() != ST_SAMP_CAL && state() != ST_CAL_FAIL && taken < 4000) begin
      @(posedge dut.refclk);
      #1;
      taken++;
    end
    check(state() == ST_SAMP_CAL, $sformatf("search at %0.1f MHz hands over to SAMP_CAL", n * fref / 1e6));
    $display("handed_over = %0d", state() == ST_SAMP_CAL);
    $display("cal_fail = %0d", cal_fail);
    $display("band = %0d", dut.band);
    $display("vctrl_v = %0.4f", dut.vctrl_now());
    $display("handover_us = %0.3f", ($realtime - start) * NS / US);
  endtask

  task automatic case_n_write();
    int n;
    int n_to;
    int taken;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    if (!$value$plusargs("n_to=%d", n_to))
      n_to = 6;
    cold_start(n, 4000, taken);
    check(taken >= 0, $sformatf("lock at N = %0d", n));
    hold_lock(100, "lock holds before the write");
    watch_lock = 1'b0;
    write_register(ADDR_NSEL, 8'(nsel_for(n_to)));
    cycles(1);
    check(state() == ST_BAND_SEARCH, "a write of N restarts the band search");
    wait_state(ST_LOCKED, 4000, taken);
    check(taken >= 0, $sformatf("lock again at N = %0d", n_to));
    check(dut.ratio == n_to, "divider follows the new N");
    watch_lock = 1'b1;
    hold_lock(200, "lock holds at the new N");
    $display("band = %0d", dut.band);
    $display("relock_us = %0.3f", taken / fref / US);
  endtask

  task automatic case_loss_of_lock();
    int taken;
    logic [7:0] value;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(100, "lock holds before the step");
    detune = 0.04;
    wait_state(ST_PLL_ACQ, 300, taken);
    check(taken >= 0, "a 4% ring step ends lock");
    check(!lock, "lock falls");
    read_register(ADDR_LOSS, value);
    check(value == 8'd1, $sformatf("loss of lock counted once (%0d)", value));
    wait_state(ST_LOCKED, 5000, taken);
    check(taken >= 0, "lock again after the step");
    lock_drops = 0;
    hold_lock(200, "lock holds after relock");
    $display("relock_us = %0.3f", taken / fref / US);
  endtask

  task automatic case_out_of_range();
    int n;
    int taken;
    int lock_seen;
    logic [7:0] value;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    lock_seen = 0;
    power_up(n);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    fork
      begin : no_lock
        forever @(posedge lock) lock_seen++;
      end
    join_none
    wait_state(ST_CAL_FAIL, 4000, taken);
    check(taken >= 0, "the search ends in CAL_FAIL");
    cycles(500);
    disable no_lock;
    check(cal_fail, "cal_fail is high");
    check(lock_seen == 0 && !lock, "lock never rises");
    read_register(ADDR_STATUS, value);
    check(value[STATUS_CAL_FAIL] && !value[STATUS_LOCK], "status shows cal_fail without lock");
    $display("cal_fail_us = %0.3f", $realtime * NS / US);
  endtask

  task automatic case_div_sweep();
    int  taken;
    int  sweep;
    int  bad_windows;
    int  windows;
    real position;
    real offset;
    real period;
    logic [7:0] value;
    if (!$value$plusargs("cycles=%d", sweep))
      sweep = 10000;

    // A divider delay 1 ns longer than its own is locked out by the PLL, which leaves room to
    // move the divided edge 1 ns either way without an edge that comes before its count.
    div_shift = 1e-9;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(100, "lock holds before the sweep");
    period = 1.0 / fref;
    @(posedge dut.div);
    offset = $realtime * NS - dut.ref_rise;
    offset = offset - $floor(offset / period + 0.5) * period;
    div_window = 0.2e-9;

    bad_windows = 0;
    windows = 0;
    fork
      begin : window_count
        int edges;
        @(negedge dut.refclk);
        forever begin
          edges = 0;
          repeat (64) begin
            fork
              begin : count_edges
                forever @(posedge dut.div) edges++;
              end
            join_none
            @(negedge dut.refclk);
            disable count_edges;
          end
          windows++;
          if (edges != 64)
            bad_windows++;
        end
      end
    join_none

    // Down to -1 ns, up to +1 ns and back, so the edge never jumps
    for (int k = 0; k <= sweep; k++) begin
      position = 4.0 * k / sweep;
      if (position < 1.0)
        position = -position;
      else if (position < 3.0)
        position = position - 2.0;
      else
        position = 4.0 - position;
      div_shift = 1e-9 + position * 1e-9;
      @(posedge dut.refclk);
    end
    disable window_count;
    check(windows > sweep / 64 - 3 && bad_windows == 0,
          $sformatf("exactly 64 divided edges in every window (%0d of %0d windows off)", bad_windows, windows));
    check(lock && lock_drops == 0, "no loss of lock over the sweep");
    read_register(ADDR_LOSS, value);
    check(value == 8'd0, "loss count stays zero");
    $display("windows = %0d", windows);
    $display("bad_windows = %0d", bad_windows);
    $display("locked_edge_ps = %0.2f", offset / PS);
  endtask

  task automatic case_ring_step();
    int  taken;
    int  ups;
    int  recentre;
    real vc1_before;
    real expected;
    real step;
    logic [7:0] value;
    if (!$value$plusargs("step_ppm=%f", step))
      step = 3000.0;
    step = step * 1e-6;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(300, "lock holds before the step");
    vc1_before = dut.vc1_now();
    expected   = -step * dut.frequency / dut.tune_gain;
    ups        = trk_up_count;
    detune     = step;
    recentre   = -1;
    for (int k = 0; k < 5000; k++) begin
      @(posedge dut.refclk);
      if (recentre < 0 && ((step > 0) ? trk_up_count > ups : dut.trk_dn))
        recentre = k;
    end
    check(lock && lock_drops == 0, "lock holds while tracking recentres");
    read_register(ADDR_LOSS, value);
    check(value == 8'd0, "no loss of lock counted");
    check(recentre > 0, "the error sign reverses once tracking has recentred");
    check((dut.vc1_now() - vc1_before) / expected > 0.7 && (dut.vc1_now() - vc1_before) / expected < 1.3,
          "vc1 moves by the step over the ring's gain");
    $display("recentre_cycles = %0d", recentre);
    $display("vc1_shift_mv = %0.4f", (dut.vc1_now() - vc1_before) * 1e3);
    $display("vc1_expected_mv = %0.4f", expected * 1e3);
  endtask

  task automatic case_temp_ramp();
    int  n;
    int  band;
    int  ramp;
    int  taken;
    real temp_start;
    real temp_stop;
    real half;
    real target;
    real vmin;
    real vmax;
    real v;
    logic [7:0] value;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    if (!$value$plusargs("band=%d", band))
      band = 2;
    if (!$value$plusargs("temp_start=%f", temp_start))
      temp_start = -40.0;
    if (!$value$plusargs("temp_stop=%f", temp_stop))
      temp_stop = 125.0;
    if (!$value$plusargs("half=%f", half))
      half = 0.49;
    if (!$value$plusargs("ramp_cycles=%d", ramp))
      ramp = 20000;

    // Target a fraction of a band step from f(vmid), towards the faster band for a positive half
    temperature = temp_start;
    if (half > 0)
      target = band_vmid(band, temp_start) * $pow(band_vmid(band - 1, temp_start) / band_vmid(band, temp_start), half);
    else
      target = band_vmid(band, temp_start) * $pow(band_vmid(band + 1, temp_start) / band_vmid(band, temp_start), -half);
    fref = target / n;
    cycles(2);

    cold_start(n, 6000, taken);
    check(taken >= 0, "lock at the starting temperature");

    // Near half a step both bands lie within one count of the target, and either leaves it
    // half a step from its own f(vmid).
    check(dut.band == band || dut.band == band - ((half > 0) ? 1 : -1),
          $sformatf("band %0d or its neighbour towards the target chosen (band %0d)", band, dut.band));
    hold_lock(200, "lock holds before the ramp");
    vmin = dut.vctrl_now();
    vmax = vmin;
    for (int k = 0; k <= ramp; k++) begin
      if (k % 10 == 0)
        temperature = temp_start + (temp_stop - temp_start) * k / ramp;
      @(posedge dut.refclk);
      if (k % 100 == 0) begin
        v = dut.vctrl_now();
        vmin = (v < vmin) ? v : vmin;
        vmax = (v > vmax) ? v : vmax;
      end
    end
    hold_lock(500, "lock holds through the ramp and after it");
    check(lock_drops == 0, "no loss of lock during the ramp");
    read_register(ADDR_LOSS, value);
    check(value == 8'd0, "no loss of lock counted");
    $display("band = %0d", dut.band);
    $display("target_mhz = %0.3f", target / 1e6);
    $display("vctrl_min_v = %0.4f", vmin);
    $display("vctrl_max_v = %0.4f", vmax);
  endtask

  task automatic case_injection_fails();
    int taken;
    logic [7:0] value;
    power_up(8);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    wait_state(ST_PLL_LOCKED, 12000, taken);
    check(taken >= 0, "PLL_LOCKED after the failed attempts");
    check(failed_attempts == 3, $sformatf("three failed injection attempts (%0d)", failed_attempts));
    check(locked_entries == 0, "LOCKED never entered");
    cycles(2);
    read_register(ADDR_STATUS, value);
    check(lock && value[STATUS_LOCK] && value[STATUS_PLL_MODE], "lock and the mode bit in status");
    watch_lock = 1'b1;
    hold_lock(300, "PLL lock holds");
    $display("pll_locked_us = %0.3f", $realtime * NS / US);
  endtask

  task automatic case_force_pll();
    int taken;
    int first;
    logic [7:0] value;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(100, "lock holds before the override");
    watch_lock = 1'b0;
    write_register(ADDR_CTRL, control(MODE_PLL));
    wait_state(ST_PLL_LOCKED, 1000, taken);
    check(taken >= 0, "forced PLL mode reaches PLL_LOCKED");
    read_register(ADDR_STATUS, value);
    check(lock && value[STATUS_PLL_MODE], "lock with the mode bit in PLL mode");
    write_register(ADDR_CTRL, control(MODE_AUTO));
    first = state();
    for (int k = 0; k < 4 && first == ST_PLL_LOCKED; k++) begin
      @(posedge dut.refclk);
      #1;
      first = state();
    end
    check(first == ST_PLL_ACQ, $sformatf("release restarts at PLL_ACQ (state %0d)", first));
    wait_state(ST_LOCKED, 4000, taken);
    check(taken >= 0, "injection lock after the release");
    read_register(ADDR_STATUS, value);
    check(lock && !value[STATUS_PLL_MODE], "lock without the mode bit after the release");
    watch_lock = 1'b1;
    hold_lock(200, "lock holds after the release");
  endtask

  task automatic case_samp_offset();
    int taken;
    int expect_lock;
    logic [7:0] value;
    if (!$value$plusargs("expect_lock=%d", expect_lock))
      expect_lock = 0;
    power_up(8);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    taken = 0;
    while (state() != ST_PLL_LOCKED && !(state() == ST_LOCKED && expect_lock) && taken < 12000) begin
      @(posedge dut.refclk);
      taken++;
    end
    cycles(2);
    read_register(ADDR_SAMP_STATUS, value);
    if (expect_lock == 0) begin
      check(locked_entries == 0, "no injection lock with the offset beyond the range");
      check(value[SAMP_FAIL], "failed calibration shown in the samp status");
    end
    check(state() == ST_LOCKED || state() == ST_PLL_LOCKED, "the sequence settles in LOCKED or PLL_LOCKED");
    check(state() != ST_LOCKED || dut.calibrations > 0, "injection lock only after a calibration");
    check(state() == ST_LOCKED || value[SAMP_FAIL], "a calibration that gives up shows its status bit");
    $display("failed_attempts = %0d", failed_attempts);
    $display("samp_cal_fail = %0d", value[SAMP_FAIL]);
    $display("samp_trim = %0d", dut.samp_trim);
    report_calibration();
  endtask

  task automatic case_earliest_exit();
    int  band;
    int  taken;
    int  acq;
    real start;
    real hold;
    if (!$value$plusargs("band=%d", band))
      band = 2;
    if (!$value$plusargs("start_pct=%f", start))
      start = 1.4;
    fref = band_vmid(band, temperature) * (1.0 + start / 100.0) / 8.0;
    cycles(2);
    power_up(8);
    write_register(ADDR_CTRL, control(MODE_AUTO));
    wait_state(ST_PLL_ACQ, 3000, taken);
    check(taken >= 0, "band search done");
    acq = 0;
    while (state() == ST_PLL_ACQ && acq < 3000) begin
      @(posedge dut.refclk);
      #1;
      acq++;
    end
    // The count passes within 1/64 of the target, so the windows pass long before the loop settles.
    // The hold is counted in reference cycles, and this case moves the reference.
    hold = dut.logic_core.sequencer.HOLD_CYCLES;
    check(acq <= 3 * 64 + hold + 8, $sformatf("PLL_ACQ left within three windows and the hold (%0d cycles)", acq));
    wait_state(ST_LOCKED, 4000, taken);
    check(taken >= 0, "injection lock");
    check(dut.calibrations > 0, "samp_trim calibrated");
    $display("pll_acq_us = %0.3f", acq / fref / US);
    report_calibration();
  endtask

  // The model's tuning curve at a given band and vctrl, for comparison with the parameter tools
  task automatic case_tuning();
    int  band;
    real v;
    if (!$value$plusargs("band=%d", band))
      band = 0;
    if (!$value$plusargs("vctrl=%f", v))
      v = vmid_v;
    $display("frequency_mhz = %0.9f", tune_frequency(band, v, tune_temp_c) / 1e6);
    $display("gain_mhz_per_v = %0.9f", tune_slope(band, v, tune_temp_c) / 1e6);
  endtask

  // Leakage into vc1 that rises while locked, as when the die warms, then held
  task automatic case_leakage();
    int  taken;
    int  ramp;
    int  hold;
    int  ups;
    int  downs;
    real leak;
    real vc1_before;
    logic [7:0] value;
    if (!$value$plusargs("leak_na=%f", leak))
      leak = 20.0;
    if (!$value$plusargs("ramp_cycles=%d", ramp))
      ramp = 1000;
    if (!$value$plusargs("hold_cycles=%d", hold))
      hold = 6000;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(200, "lock holds before the leakage");
    vc1_before = dut.vc1_now();
    for (int k = 1; k <= ramp; k++) begin
      extra_leakage = leak * 1e-9 * k / ramp;
      @(posedge dut.refclk);
    end
    ups   = 0;
    downs = 0;
    fork
      begin : steps
        forever @(posedge dut.tgate) begin
          if (dut.trk_up)
            ups++;
          if (dut.trk_dn)
            downs++;
        end
      end
    join_none
    hold_lock(hold, $sformatf("lock holds with %0.2f nA into vc1", leak));
    disable steps;
    check(lock_drops == 0 && state() == ST_LOCKED, "LOCKED through the ramp and the hold");
    read_register(ADDR_LOSS, value);
    check(value == 8'd0, "no loss of lock counted");
    $display("leak_na = %0.3f", leak);
    $display("up_share = %0.4f", real'(ups) / (ups + downs));
    $display("vc1_shift_mv = %0.4f", (dut.vc1_now() - vc1_before) * 1e3);
    $display("pre_error_ps = %0.3f", dut.pre_error / PS);
  endtask

  // Leakage stepped up while locked until LOCKED is lost; the largest level held is printed
  task automatic case_leakage_sweep();
    int  taken;
    int  levels;
    int  hold;
    int  held;
    bit  lost;
    real start;
    real step;
    real level;
    if (!$value$plusargs("leak_start_na=%f", start))
      start = 20.0;
    if (!$value$plusargs("leak_step_na=%f", step))
      step = 2.0;
    if (!$value$plusargs("levels=%d", levels))
      levels = 6;
    if (!$value$plusargs("hold_cycles=%d", hold))
      hold = 6000;
    cold_start(8, 4000, taken);
    check(taken >= 0, "lock at N = 8");
    hold_lock(200, "lock holds before the sweep");
    held = 0;
    lost = 1'b0;
    for (int k = 0; k < levels && !lost; k++) begin
      level = start + k * step;
      extra_leakage = level * 1e-9;
      cycles(hold);
      lost = !lock || lock_drops > 0 || state() != ST_LOCKED;
      if (lost)
        $display("# LOCKED lost at %0.3f nA", level);
      else
        held++;
    end
    if (held > 0)
      $display("leak_held_na = %0.3f", start + (held - 1) * step);
    else
      $display("# LOCKED lost at the first level");
    $display("levels_held = %0d", held);
  endtask

  // Started like the loop bench's transistor run: preset codes and vctrl, the ring placed at a
  // given error on a given lock point, the logic forced to injection.
  task automatic case_injection_run();
    int  n;
    int  band;
    int  code;
    int  trim;
    int  edges;
    int  falling;
    real start_error;
    real offset;
    real vctrl;
    real target;
    real vc1_start;
    real next_centre;
    real errors [1:20];
    int  first;
    int  ph0_edges;
    if (!$value$plusargs("n=%d", n))
      n = 8;
    if (!$value$plusargs("band=%d", band))
      band = 2;
    if (!$value$plusargs("samp_trim=%d", code))
      code = 16;
    if (!$value$plusargs("trim=%d", trim))
      trim = 4;
    if (!$value$plusargs("edges=%d", edges))
      edges = 50;
    if (!$value$plusargs("falling=%d", falling))
      falling = 0;
    if (!$value$plusargs("start_error_ps=%f", start_error))
      start_error = 250.0;
    target = n * fref;
    offset = 0.0;
    if (!$value$plusargs("vctrl=%f", vctrl)) begin
      if (!$value$plusargs("offset_ppm=%f", offset))
        offset = 1000.0;
      vctrl = tune_voltage(band, target * (1.0 + offset * 1e-6), temperature);
    end

    // PRESET
    phases_on = 1'b1;
    power_up(n);
    write_register(ADDR_TRIM6 + 4'(n - 6), 8'(trim));
    write_register(ADDR_CTRL, control(MODE_AUTO, 1'b1, band) & 8'hFE);
    write_register(ADDR_SAMP_TRIM, 8'((1 << SAMP_OVERRIDE) | code));
    wait (dut.ready);
    dut.filter.set_voltage(vctrl);
    dut.ring.start();
    cycles(20);

    // FIRST EDGE
    // The logic enters INJ_ON on the edge after the write, and that edge injects first.
    first = dut.injections + 1;
    write_register(ADDR_CTRL, control(MODE_INJ, 1'b1, band));
    next_centre = dut.ref_rise + 1.0 / fref + pulse_delay_ps * PS;
    dut.ring.place(next_centre, -start_error * PS, falling != 0);
    vc1_start = dut.vc1_now();
    fork
      begin : record
        forever @(dut.injections)
          if (dut.injections - first + 1 >= 1 && dut.injections - first + 1 <= 20)
            errors[dut.injections - first + 1] = -dut.pre_error;
      end
    join_none
    wait (dut.injections >= first);
    check($realtime * NS - next_centre < 1e-12 && next_centre - $realtime * NS < 1e-12,
          "the first injection comes on the first edge after the write");
    wait (dut.injections >= first + edges - 11);
    ph0_edges = 0;
    fork
      begin : count_ph0
        forever @(posedge ph0) ph0_edges++;
      end
    join_none
    wait (dut.injections >= first + edges - 1);
    disable count_ph0;
    disable record;
    cycles(1);
    check(ph0_edges == 10 * n, $sformatf("%0d ph0 edges over the last 10 reference periods", ph0_edges));

    if (offset != 0.0)
      check((dut.vc1_now() - vc1_start) * offset < 0.0, "vc1 moves against the frequency offset");
    check(errors[1] * start_error > 0.0 && (errors[1] / PS - start_error) < 1.0 && (start_error - errors[1] / PS) < 1.0,
          "the first edge sees the starting error");
    for (int k = 1; k <= 20 && k <= edges; k++)
      $display("error_ps_%0d = %0.3f", k, errors[k] / PS);
    $display("beta = %0.4f", beta[trim]);
    $display("vc1_change_uv = %0.3f", (dut.vc1_now() - vc1_start) * 1e6);
    $display("vctrl_start_v = %0.5f", vctrl);
  endtask

  // RUN
  initial begin
    string name;
    real temp_c;
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "no +case=NAME given");
    if ($value$plusargs("temp_c=%f", temp_c))
      temperature = temp_c;
    wait (loaded);
    cycles(2);
    if (name == "cold_start")           case_cold_start();
    else if (name == "search_handover") case_search_handover();
    else if (name == "band_target")     case_band_target();
    else if (name == "n_write")         case_n_write();
    else if (name == "loss_of_lock")    case_loss_of_lock();
    else if (name == "out_of_range")    case_out_of_range();
    else if (name == "div_sweep")       case_div_sweep();
    else if (name == "ring_step")       case_ring_step();
    else if (name == "temp_ramp")       case_temp_ramp();
    else if (name == "injection_fails") case_injection_fails();
    else if (name == "force_pll")       case_force_pll();
    else if (name == "samp_offset")     case_samp_offset();
    else if (name == "earliest_exit")   case_earliest_exit();
    else if (name == "injection_run")   case_injection_run();
    else if (name == "leakage")         case_leakage();
    else if (name == "tuning")          case_tuning();
    else if (name == "leakage_sweep")   case_leakage_sweep();
    else
      $fatal(1, "unknown case %s", name);
    $display("assertions = %0d", dut.assertion_failures);
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + (dut.assertion_failures > 0));
    $finish(0);
  end

endmodule
