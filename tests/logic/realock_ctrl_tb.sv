`timescale 1ns / 1ps

module realock_ctrl_tb;

  localparam logic [3:0] ST_IDLE        = 4'd0;
  localparam logic [3:0] ST_BIAS_WAIT   = 4'd2;
  localparam logic [3:0] ST_BAND_SEARCH = 4'd3;
  localparam logic [3:0] ST_PLL_ACQ     = 4'd4;
  localparam logic [3:0] ST_INJ_ON      = 4'd5;
  localparam logic [3:0] ST_LOCKED      = 4'd6;
  localparam logic [3:0] ST_PLL_LOCKED  = 4'd7;
  localparam logic [3:0] ST_CAL_FAIL    = 4'd8;
  localparam logic [3:0] ST_SAMP_CAL    = 4'd9;

  localparam int DIV_STOP   = 0;
  localparam int DIV_LOCKED = 1;
  localparam int DIV_RING   = 2;
  localparam int DIV_PERIOD = 3;

  logic       refclk = 1'b0;
  logic       rst_n  = 1'b1;
  logic       div    = 1'b0;
  logic       bb     = 1'b0;
  logic       bbpol  = 1'b0;
  logic       wr_en  = 1'b0;
  logic [3:0] addr   = 4'd0;
  logic [7:0] wdata  = 8'd0;
  logic [2:0] band;
  logic [2:0] trim;
  logic [1:0] nsel;
  logic       inj_en;
  logic       pfd_en;
  logic       lowcur;
  logic       trk_up;
  logic       trk_dn;
  logic       preset;
  logic       kick;
  logic       lock;
  logic       cal_fail;
  logic [7:0] rdata;
  logic [4:0] samp_trim;
  logic       samp_cal_fail;

  realock_ctrl dut (.*);

  int   passed = 0;
  int   failed = 0;
  int   unknown_outputs = 0;
  int   steering_off_edge = 0;
  int   samp_trim_off_edge = 0;
  int   seed = 7;
  int   div_mode = DIV_STOP;
  real  div_period = 10.0;    // ns, DIV_PERIOD
  real  div_jitter = 0.0;     // ns either side of the reference edge, DIV_LOCKED
  real  ring_target = 3.3;    // band whose frequency meets N times the reference
  int   ring_band = 3;        // band on which the loop can lock
  real  last_fall = 0.0;

  wire [3:0] state = dut.sequencer.state_code;

  // REFERENCE, rising at 5 + 10k ns
  always #5 refclk = ~refclk;

  always @(negedge refclk) last_fall = $realtime;

  // STEERING EDGE MONITOR
  always @(trk_up or trk_dn)
    if ($realtime > 20.0 && (refclk !== 1'b0 || $realtime != last_fall))
      steering_off_edge++;

  always @(samp_trim)
    if ($realtime > 20.0 && (refclk !== 1'b0 || $realtime != last_fall))
      samp_trim_off_edge++;

  // DIVIDED CLOCK MODEL
  function automatic bit loop_locked();
    if (div_mode == DIV_LOCKED)
      return 1'b1;
    return div_mode == DIV_RING && !preset && (pfd_en || inj_en) && band == ring_band;
  endfunction

  function automatic real ring_period();
    if (div_mode == DIV_PERIOD)
      return div_period;
    return 10.0 / $pow(1.12, ring_target - real'(band));
  endfunction

  initial begin : divided_clock
    real edge_time;
    real grid;
    real period;
    forever begin
      if (div_mode == DIV_STOP) begin
        @(div_mode);
      end else begin
        period = 10.0;
        if (loop_locked()) begin
          grid = 5.0 + 10.0 * $ceil(($realtime + 1.0 - 5.0) / 10.0);
          edge_time = grid + div_jitter * real'($random(seed) % 1000) / 1000.0;
        end else begin
          period = ring_period();
          edge_time = $realtime + period / 2.0;
        end
        if (edge_time > $realtime)
          #(edge_time - $realtime);
        div = 1'b1;
        #(period / 2.0);
        div = 1'b0;
      end
    end
  end

  // SAMPLER MODEL
  // The error before the pulse in samp_trim codes is samp_trim less the balance
  // code and the ring's drift. A tracking step of 5 ppm moves it by 0.05 ps, an
  // eightieth of a 4 ps code, and the PLL returns the ring to N times the reference.
  localparam real TRACK_STEP = 1.0 / 80.0;

  bit   model_samplers  = 1'b0;
  real  sampler_balance = 16.5;   // code
  real  sampler_noise   = 0.6;    // code rms
  real  ring_drift      = 0.0;    // code
  real  model_error;

  always @(posedge refclk) begin
    if (pfd_en)
      ring_drift = 0.0;
    else if (trk_dn)
      ring_drift = ring_drift + TRACK_STEP;
    else if (trk_up)
      ring_drift = ring_drift - TRACK_STEP;
    if (model_samplers) begin
      model_error = real'(samp_trim) - sampler_balance - ring_drift +
                    sampler_noise * real'($dist_normal(seed, 0, 1000)) / 1000.0;
      #2 bb = (model_error > 0.0) ^ bbpol;
    end
  end

  // STATE MONITOR
  // Sampled half a nanosecond after the rising edge, ahead of the checks.
  logic [3:0] last_state = ST_IDLE;
  int         state_cycles = 0;
  int         left_state_cycles = 0;
  int         hold_cycles = 0;
  int         last_hold = 0;
  int         samp_cal_runs = 0;
  int         tracking_in_cal = 0;
  int         cal_output_errors = 0;

  always @(posedge refclk) begin
    #0.5;
    if (state !== last_state) begin
      left_state_cycles = state_cycles;
      state_cycles = 0;
      if (state === ST_SAMP_CAL)
        samp_cal_runs++;
      if (last_state === ST_PLL_ACQ)
        last_hold = hold_cycles;
    end
    state_cycles++;
    hold_cycles = (state === ST_PLL_ACQ && dut.sequencer.holding) ? hold_cycles + 1 : 0;
    if (state === ST_SAMP_CAL && (trk_up || trk_dn))
      tracking_in_cal++;
    if (state === ST_SAMP_CAL && (pfd_en || !inj_en || !lowcur || preset || lock))
      cal_output_errors++;
    last_state = state;
  end

  // HELPERS
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, name);
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge refclk);
    addr  = address;
    wdata = value;
    wr_en = 1'b1;
    @(negedge refclk);
    wr_en = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge refclk);
    addr = address;
    #1 value = rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge refclk);
    #1;
  endtask

  // Waits for a state and returns the cycles taken, or -1 on timeout
  task automatic wait_state(input logic [3:0] code, input int limit, output int taken);
    taken = 0;
    while (state !== code && taken < limit) begin
      @(posedge refclk);
      #1;
      taken++;
    end
    if (state !== code)
      taken = -1;
  endtask

  task automatic count_unknown();
    if ($isunknown(band))          unknown_outputs++;
    if ($isunknown(trim))          unknown_outputs++;
    if ($isunknown(nsel))          unknown_outputs++;
    if ($isunknown(inj_en))        unknown_outputs++;
    if ($isunknown(pfd_en))        unknown_outputs++;
    if ($isunknown(lowcur))        unknown_outputs++;
    if ($isunknown(trk_up))        unknown_outputs++;
    if ($isunknown(trk_dn))        unknown_outputs++;
    if ($isunknown(preset))        unknown_outputs++;
    if ($isunknown(kick))          unknown_outputs++;
    if ($isunknown(lock))          unknown_outputs++;
    if ($isunknown(cal_fail))      unknown_outputs++;
    if ($isunknown(rdata))         unknown_outputs++;
    if ($isunknown(samp_trim))     unknown_outputs++;
    if ($isunknown(samp_cal_fail)) unknown_outputs++;
  endtask

  // Sampler decisions land 2 ns after the rising edge, as from the samplers
  task automatic set_samplers(input logic bb_value, input logic bbpol_value);
    @(posedge refclk);
    #2;
    bb    = bb_value;
    bbpol = bbpol_value;
  endtask

  logic [7:0] value;
  int         taken;
  int         lock_drops;
  logic       sample_dn;
  logic       sample_up;
  logic [1:0] combination;
  bit         random_samplers = 1'b0;
  real        start_time;
  int         runs_before;

  always @(negedge lock)
    if ($realtime > 20.0)
      lock_drops++;

  // Balanced sampler decisions while random_samplers is set
  always @(posedge refclk)
    if (random_samplers)
      #2 bb = $random(seed);

  // Restarts at PLL_ACQ with a control write and returns the state after SAMP_CAL
  task automatic calibrate(input real balance, input real noise, input logic polarity,
                           output logic [3:0] outcome);
    sampler_balance = balance;
    sampler_noise   = noise;
    bbpol           = polarity;
    write_register(4'h0, 8'h07);
    wait_state(ST_SAMP_CAL, 700, taken);
    check(taken >= 0, $sformatf("balance %0.1f: SAMP_CAL follows the restart", balance));
    @(negedge refclk);
    #0.5;
    check(samp_trim == 5'd16, $sformatf("balance %0.1f: search starts at code 16", balance));
    while (state === ST_SAMP_CAL)
      cycles(1);
    outcome = state;
  endtask

  // The balance lies between the code and the next, with a quarter code for noise
  function automatic bit code_near(input logic [4:0] code, input real balance);
    return balance >= real'(code) - 0.25 && balance <= real'(code) + 1.25;
  endfunction

  logic [3:0] outcome;
  real        balances [5] = '{1.5, 6.3, 16.5, 23.7, 29.5};

  initial begin
    lock_drops = 0;

    // RESET
    #1 rst_n = 1'b0;
    #1 count_unknown();
    check(band == 3'd0 && trim == 3'd4 && nsel == 2'd2 && samp_trim == 5'd16, "reset codes");
    check({inj_en, pfd_en, lowcur, trk_up, trk_dn, preset, kick, lock, cal_fail, samp_cal_fail} == '0,
          "reset enables low");
    #10 rst_n = 1'b1;
    cycles(3);
    count_unknown();
    check(state == ST_IDLE, "idle after reset");
    check({inj_en, pfd_en, lowcur, trk_up, trk_dn, preset, kick, lock} == '0, "idle outputs low");
    read_register(4'h0, value); check(value == 8'h00, "CTRL reset value");
    read_register(4'h1, value); check(value == 8'h02, "NSEL reset value");
    read_register(4'h2, value); check(value == 8'h04, "TRIM6 reset value");
    read_register(4'h3, value); check(value == 8'h04, "TRIM7 reset value");
    read_register(4'h4, value); check(value == 8'h04, "TRIM8 reset value");
    read_register(4'h5, value); check(value == 8'h10, "SAMP_TRIM reset value");
    read_register(4'h8, value); check(value == 8'h00, "state reads IDLE");
    read_register(4'h9, value); check(value == 8'h00, "status reset value");
    read_register(4'hA, value); check(value == 8'h00, "loss count reset value");
    read_register(4'hB, value); check(value == 8'h10, "SAMP_STATUS reset value");
    count_unknown();

    // REGISTER WRITES
    write_register(4'h2, 8'hF5);
    write_register(4'h3, 8'h02);
    write_register(4'h4, 8'h07);
    read_register(4'h2, value); check(value == 8'h05, "TRIM6 write keeps three bits");
    read_register(4'h3, value); check(value == 8'h02, "TRIM7 write");
    read_register(4'h4, value); check(value == 8'h07, "TRIM8 write");
    check(trim == 3'd7, "trim follows N = 8");
    write_register(4'h1, 8'h00);
    check(nsel == 2'd0 && trim == 3'd5, "N = 6 selects TRIM6");
    write_register(4'h1, 8'h01);
    check(nsel == 2'd1 && trim == 3'd2, "N = 7 selects TRIM7");
    write_register(4'h1, 8'h03);
    check(nsel == 2'd3 && trim == 3'd7, "nsel 3 selects TRIM8");
    write_register(4'h1, 8'h02);
    read_register(4'h1, value); check(value == 8'h02, "NSEL read-back");
    write_register(4'h8, 8'hFF);
    read_register(4'h8, value); check(value == 8'h00, "state register is read-only");
    write_register(4'hB, 8'hFF);
    read_register(4'hB, value); check(value == 8'h10, "SAMP_STATUS is read-only");
    read_register(4'h6, value); check(value == 8'h00, "unmapped address reads zero");
    read_register(4'hF, value); check(value == 8'h00, "top address reads zero");
    write_register(4'h5, 8'hFF);
    read_register(4'h5, value); check(value == 8'h3F, "SAMP_TRIM keeps six bits");
    check(samp_trim == 5'd31, "samp_trim follows its override");
    write_register(4'h5, 8'h0B);
    cycles(1);
    check(samp_trim == 5'd16, "override off returns samp_trim to the calibrated code");
    write_register(4'h0, 8'hB8);
    read_register(4'h0, value); check(value == 8'h38, "CTRL keeps seven bits");
    check(state == ST_IDLE && band == 3'd3, "override alone leaves the logic idle");

    // FORCED INJECTION, with the samp_trim override on
    div_mode = DIV_LOCKED;
    write_register(4'h5, 8'h27);
    write_register(4'h0, 8'h3D);
    cycles(2);
    check(state == ST_INJ_ON, "mode 2 enters INJ_ON");
    check(inj_en && lowcur && !pfd_en && !preset && !kick && band == 3'd3,
          "mode 2 outputs");
    check(samp_trim == 5'd7 && samp_cal_runs == 0, "mode 2 runs on the override code");
    for (int i = 0; i < 4; i++) begin
      combination = i;
      set_samplers(combination[1], combination[0]);
      @(negedge refclk);
      #0.5;
      check(trk_dn == (bb ^ bbpol) && trk_up == !(bb ^ bbpol),
            $sformatf("steering for bb %0b bbpol %0b", bb, bbpol));
    end

    // Decision arriving after a falling edge waits for the next one
    set_samplers(1'b0, 1'b0);
    @(negedge refclk);
    #1;
    bb = 1'b1;
    @(posedge refclk);
    #0.5;
    sample_dn = trk_dn;
    sample_up = trk_up;
    @(negedge refclk);
    #0.5;
    check(!sample_dn && sample_up, "steering holds across the rising edge");
    check(trk_dn && !trk_up, "steering moves at the falling edge");
    random_samplers = 1'b1;
    cycles(140);
    random_samplers = 1'b0;
    check(state == ST_LOCKED && lock, "forced injection reports lock on a good window");

    // FORCED PLL, divided edge on the reference edge within 0.1 ns
    div_jitter = 0.1;
    write_register(4'h0, 8'h3B);
    cycles(2);
    check(state == ST_PLL_ACQ, "mode 1 enters PLL_ACQ");
    check(pfd_en && !lowcur && !inj_en && !preset && !kick && !lock, "mode 1 outputs");
    cycles(2);
    check(!trk_up && !trk_dn, "no steering in PLL mode");
    wait_state(ST_PLL_LOCKED, 500, taken);
    check(taken >= 424 && taken <= 430,
          $sformatf("PLL lock after two windows and the hold (%0d cycles)", taken));
    check(last_hold == 300, $sformatf("hold of 300 cycles (%0d)", last_hold));
    @(negedge refclk);
    check(lock && pfd_en && !inj_en, "PLL_LOCKED outputs");
    read_register(4'h9, value);
    check(value == 8'h2B, "status shows lock, PLL mode and band");
    lock_drops = 0;
    cycles(2000);
    check(lock_drops == 0 && state == ST_PLL_LOCKED, "no loss of lock over 2000 jittered cycles");
    read_register(4'hA, value); check(value == 8'h00, "loss count stays zero");

    // Divided clock 1% slow
    div_period = 10.1;
    div_mode = DIV_PERIOD;
    wait_state(ST_PLL_ACQ, 140, taken);
    check(taken >= 0, "wrong count leaves PLL_LOCKED");
    check(!lock, "lock falls with a wrong count");
    read_register(4'hA, value); check(value == 8'h01, "loss of lock counted");

    // A wrong window during the hold starts the acquisition again
    div_mode = DIV_LOCKED;
    wait_state(ST_PLL_ACQ, 10, taken);
    while (!dut.sequencer.holding && state == ST_PLL_ACQ)
      cycles(1);
    cycles(100);
    div_period = 10.3;
    div_mode = DIV_PERIOD;
    cycles(70);
    div_mode = DIV_LOCKED;
    check(state == ST_PLL_ACQ && !dut.sequencer.holding, "wrong window ends the hold");
    cycles(150);
    check(state == ST_PLL_ACQ, "no exit where the cancelled hold would have ended");
    wait_state(ST_PLL_LOCKED, 600, taken);
    check(taken >= 0 && last_hold == 300, "full hold after the wrong window");

    // DISABLE
    write_register(4'h0, 8'h3A);
    cycles(2);
    check(state == ST_IDLE, "enable low returns to IDLE");
    check({inj_en, pfd_en, lowcur, trk_up, trk_dn, preset, kick, lock} == '0, "disabled outputs low");
    write_register(4'h5, 8'h07);
    cycles(1);
    check(samp_trim == 5'd16, "override released");

    // AUTOMATIC SEQUENCE, mode 3 runs as automatic
    div_mode = DIV_RING;
    ring_target = 3.3;
    ring_band = 3;
    sampler_balance = 12.5;
    sampler_noise = 0.6;
    bbpol = 1'b0;
    model_samplers = 1'b1;
    start_time = $realtime;
    write_register(4'h0, 8'h07);
    wait_state(ST_BIAS_WAIT, 5, taken);
    @(negedge refclk);
    check(taken >= 0 && kick && preset && !pfd_en, "BIAS_WAIT kicks with preset");
    wait_state(ST_BAND_SEARCH, 110, taken);
    check(taken >= 95, $sformatf("bias wait of 100 cycles (%0d)", taken));
    @(negedge refclk);
    check(!kick && preset, "search presets the filter");
    wait_state(ST_PLL_ACQ, 800, taken);
    @(negedge refclk);
    check(taken >= 0 && band == 3'd3, $sformatf("band search picks band 3 (band %0d)", band));
    check(pfd_en && !preset && !lowcur, "PLL_ACQ outputs");
    $display("band search: %0d cycles", left_state_cycles);
    wait_state(ST_SAMP_CAL, 600, taken);
    check(taken >= 0 && last_hold == 300, "automatic PLL_ACQ holds 300 cycles");
    $display("PLL_ACQ: %0d cycles", left_state_cycles);
    @(negedge refclk);
    check(inj_en && lowcur && !pfd_en && !preset && trim == 3'd7, "SAMP_CAL outputs and trim");
    wait_state(ST_INJ_ON, 400, taken);
    check(left_state_cycles == 348, $sformatf("SAMP_CAL takes 348 cycles (%0d)", left_state_cycles));
    @(negedge refclk);
    #0.5;
    check(taken >= 0 && inj_en && lowcur && !pfd_en && trim == 3'd7, "INJ_ON outputs and trim");
    check(samp_trim == 5'd12 && !samp_cal_fail, $sformatf("calibrated to code 12 (%0d)", samp_trim));
    check(tracking_in_cal == 0 && cal_output_errors == 0, "SAMP_CAL outputs hold, tracking off");
    wait_state(ST_LOCKED, 200, taken);
    check(taken >= 0 && lock, "balanced signs lock");
    $display("INJ_ON: %0d cycles", left_state_cycles);
    $display("enable to LOCKED: %0d cycles", $rtoi(($realtime - start_time) / 10.0));

    // One-sided error tolerated for 4096 cycles
    model_samplers = 1'b0;
    set_samplers(1'b1, 1'b0);
    wait_state(ST_PLL_ACQ, 4000, taken);
    check(taken < 0 && state == ST_LOCKED, "one-sided run of 4000 cycles tolerated");
    wait_state(ST_PLL_ACQ, 200, taken);
    check(taken >= 0, "one-sided run past 4096 cycles leaves LOCKED");
    model_samplers = 1'b1;
    wait_state(ST_LOCKED, 1000, taken);
    check(taken >= 0, "relock after the one-sided run");

    // SAMP_CAL CONVERGENCE
    for (int i = 0; i < 5; i++) begin
      calibrate(balances[i], 0.6, 1'(i), outcome);
      read_register(4'hB, value);
      check(outcome == ST_INJ_ON && !samp_cal_fail && code_near(samp_trim, balances[i]),
            $sformatf("balance %0.1f calibrates to code %0d", balances[i], samp_trim));
      check(value == {3'd0, samp_trim}, "SAMP_STATUS holds the calibrated code");
      wait_state(ST_LOCKED, 200, taken);
      check(taken >= 0, $sformatf("balance %0.1f locks", balances[i]));
    end

    // SAMP_CAL FAILURES
    // Past the low end every count reads early and the search ends on code 0
    calibrate(-3.0, 0.6, 1'b0, outcome);
    read_register(4'hB, value);
    check(outcome == ST_PLL_ACQ && samp_cal_fail && value == 8'h20, "end code 0 is a failed attempt");
    check(!inj_en && pfd_en, "failed attempt returns to the PLL");

    // End codes reached with mixed last counts
    calibrate(0.8, 0.6, 1'b1, outcome);
    read_register(4'hB, value);
    check(outcome == ST_PLL_ACQ && samp_cal_fail && value == 8'h20, "balance 0.8 ends on code 0, a failed attempt");
    calibrate(31.2, 0.6, 1'b0, outcome);
    read_register(4'hB, value);
    check(outcome == ST_PLL_ACQ && samp_cal_fail && value == 8'h3F, "balance 31.2 ends on code 31, a failed attempt");

    // A quiet sampler leaves a one-sided last count, which is no failure away from the end codes
    calibrate(10.2, 0.0, 1'b0, outcome);
    read_register(4'hB, value);
    check(outcome == ST_INJ_ON && !samp_cal_fail && value == 8'h0A,
          $sformatf("quiet sampler calibrates to code 10 (0x%02h)", value));
    sampler_noise = 0.6;
    wait_state(ST_LOCKED, 200, taken);
    check(taken >= 0, "quiet sampler locks");

    // Wrong divided count during the search
    runs_before = samp_cal_runs;
    write_register(4'h0, 8'h07);
    wait_state(ST_SAMP_CAL, 700, taken);
    cycles(100);
    div_period = 10.3;
    div_mode = DIV_PERIOD;
    wait_state(ST_PLL_ACQ, 100, taken);
    check(taken >= 0 && !samp_cal_fail && dut.sequencer.inj_failures == 2'd1,
          "wrong count in SAMP_CAL returns to PLL_ACQ as a failed attempt");
    div_mode = DIV_RING;
    wait_state(ST_LOCKED, 1500, taken);
    check(taken >= 0 && samp_cal_runs == runs_before + 2, "next attempt locks");

    // Past the high end, three failed attempts end in PLL_LOCKED
    runs_before = samp_cal_runs;
    calibrate(34.0, 0.6, 1'b1, outcome);
    read_register(4'hB, value);
    check(outcome == ST_PLL_ACQ && samp_cal_fail && value == 8'h3F, "end code 31 is a failed attempt");
    wait_state(ST_PLL_LOCKED, 2000, taken);
    check(taken >= 0 && samp_cal_runs == runs_before + 3, "PLL_LOCKED after three failed attempts");
    @(negedge refclk);
    read_register(4'h9, value);
    check(lock && pfd_en && !inj_en && value == 8'h2B, "fallback reports lock in PLL mode");
    read_register(4'hB, value);
    check(value[5], "failed calibration stays flagged in PLL_LOCKED");

    // OVERRIDE SKIPS SAMP_CAL
    sampler_balance = 9.5;
    write_register(4'h0, 8'h07);
    wait_state(ST_SAMP_CAL, 700, taken);
    cycles(50);
    write_register(4'h5, 8'h29);
    cycles(1);
    check(state == ST_INJ_ON && samp_trim == 5'd9, "override set during SAMP_CAL ends the search");
    wait_state(ST_LOCKED, 200, taken);
    runs_before = samp_cal_runs;
    write_register(4'h0, 8'h07);
    wait_state(ST_INJ_ON, 700, taken);
    check(taken >= 0 && last_state === ST_INJ_ON && samp_cal_runs == runs_before,
          "override goes from PLL_ACQ to INJ_ON");
    check(samp_trim == 5'd9 && !samp_cal_fail, "override code in use");
    wait_state(ST_LOCKED, 200, taken);
    check(taken >= 0, "lock on the override code");

    // MODE WRITES WHILE LOCKED
    write_register(4'h0, 8'h03);
    cycles(1);
    check(state == ST_PLL_ACQ && !lock, "PLL mode written while locked restarts at PLL_ACQ");
    write_register(4'h5, 8'h09);
    wait_state(ST_PLL_LOCKED, 600, taken);
    check(taken >= 0 && lock && samp_cal_runs == runs_before, "forced PLL reaches PLL_LOCKED");
    sampler_balance = 20.5;
    write_register(4'h0, 8'h07);
    cycles(1);
    check(state == ST_PLL_ACQ && !lock, "release restarts at PLL_ACQ");
    wait_state(ST_LOCKED, 1000, taken);
    check(taken >= 0 && samp_cal_runs == runs_before + 1 && samp_trim == 5'd20,
          "release returns to injection through SAMP_CAL");
    write_register(4'h0, 8'h05);
    cycles(1);
    check(state == ST_INJ_ON && samp_cal_runs == runs_before + 1, "mode 2 written while locked restarts at INJ_ON");
    wait_state(ST_LOCKED, 200, taken);
    write_register(4'h0, 8'h07);

    // A write of N restarts the search
    model_samplers = 1'b0;
    random_samplers = 1'b1;
    write_register(4'h1, 8'h02);
    cycles(1);
    check(state == ST_BAND_SEARCH && preset, "N write restarts at BAND_SEARCH");

    // FASTEST BAND 7 % SLOW, beyond half its step and within its reach
    ring_target = -0.6;
    ring_band = 0;
    write_register(4'h1, 8'h02);
    wait_state(ST_PLL_ACQ, 800, taken);
    check(taken >= 0 && band == 3'd0 && !cal_fail, $sformatf("band 0 kept after its second window (band %0d)", band));

    // REFERENCE BEYOND THE FASTEST BAND
    ring_target = -1.1;
    ring_band = 9;
    lock_drops = 0;
    write_register(4'h1, 8'h02);
    wait_state(ST_CAL_FAIL, 1600, taken);
    check(taken >= 0 && cal_fail && !lock && band == 3'd0, "cal_fail after two missed searches, band 0 kept");
    read_register(4'h9, value);
    check(value[4] && !value[3], "status shows cal_fail");
    count_unknown();

    $display("unknown_outputs = %0d", unknown_outputs);
    check(unknown_outputs == 0, "no unknown output");
    check(steering_off_edge == 0, "steering changes only on falling edges");
    check(samp_trim_off_edge == 0, "samp_trim changes only on falling edges");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
