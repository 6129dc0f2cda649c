// Start-up sequencer, band search, samp calibration and lock detector of the clock multiplier.
module realock_sequencer #(
  parameter int COUNT_WIDTH     = 10,
  parameter int BIAS_CYCLES     = 100,
  parameter int PRESET_CYCLES   = 255,
  parameter int SETTLE_CYCLES   = 16,
  parameter int HOLD_CYCLES     = 300,
  parameter int CAL_STEP_CYCLES = 3,   // drops the sign decided on the old code, one cycle spare
  parameter int MAX_WINDOWS     = 8,
  parameter int REACH_COUNTS    = 13,  // of 128, 10.2 %; every band tunes over 20 % beyond f(vmid)
  parameter int BALANCE_LIMIT   = 32,
  parameter int ONE_SIDED_LIMIT = 4096,
  parameter int INJ_ATTEMPTS    = 3
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [1:0]             mode,
  input  logic                   override_en,
  input  logic [2:0]             override_band,
  input  logic                   restart_search,
  input  logic                   restart_mode,
  input  logic                   samp_override_en,
  input  logic [4:0]             samp_override_code,
  input  logic [COUNT_WIDTH-1:0] div_count,
  input  logic                   error_early,
  output logic [3:0]             state_code,
  output logic [2:0]             band,
  output logic                   inj_en,
  output logic                   pfd_en,
  output logic                   lowcur,
  output logic                   preset,
  output logic                   kick,
  output logic                   track_on,
  output logic                   lock,
  output logic                   cal_fail,
  output logic                   pll_mode,
  output logic [7:0]             loss_count,
  output logic [4:0]             samp_code,
  output logic                   samp_cal_fail,
  output logic [4:0]             samp_trim
);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    RESET       = 4'd1,
    BIAS_WAIT   = 4'd2,
    BAND_SEARCH = 4'd3,
    PLL_ACQ     = 4'd4,
    INJ_ON      = 4'd5,
    LOCKED      = 4'd6,
    PLL_LOCKED  = 4'd7,
    CAL_FAIL    = 4'd8,
    SAMP_CAL    = 4'd9
  } state_t;

  localparam logic [1:0] MODE_AUTO = 2'd0;
  localparam logic [1:0] MODE_PLL  = 2'd1;
  localparam logic [1:0] MODE_INJ  = 2'd2;

  // One divided edge per reference cycle over a 64-cycle window
  localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(64);
  localparam logic [COUNT_WIDTH:0]   TARGET_TWO = (COUNT_WIDTH + 1)'(128);

  localparam int TIMER_WIDTH = 9;
  localparam int RUN_WIDTH   = $clog2(ONE_SIDED_LIMIT + 2);

  localparam logic [TIMER_WIDTH-1:0] TIMER_MAX   = '1;
  localparam logic signed [7:0]      BALANCE_MAX = 8'(BALANCE_LIMIT);
  localparam logic [4:0]             SAMP_MID    = 5'b10000;
  localparam logic [4:0]             SAMP_TOP    = 5'b11111;

  state_t                 state;
  state_t                 state_next;
  logic [1:0]             mode_now;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] settle_limit;

  logic [5:0]             window_cycle;
  logic [COUNT_WIDTH-1:0] count_seen;
  logic [COUNT_WIDTH-1:0] window_base;
  logic [COUNT_WIDTH-1:0] window_count;
  // Kept apart, because synthesis would otherwise share one subtractor and put the reload
  // select ahead of its carry chain
  (* keep *) logic [COUNT_WIDTH-1:0] span_reloaded;
  (* keep *) logic [COUNT_WIDTH-1:0] span_running;
  logic                   window_end;
  logic                   window_good;
  logic                   window_restart;
  logic                   window_reload;
  logic [2:0]             windows_seen;
  logic                   good_seen;

  logic                   holding;
  logic                   holding_next;
  logic                   hold_start;

  logic signed [7:0]      balance;
  logic signed [7:0]      balance_now;
  logic                   balanced;
  logic                   signs_early;
  logic                   error_seen;
  logic [RUN_WIDTH-1:0]   run_length;
  logic                   last_error;
  logic                   one_sided;

  logic [1:0]             search_step;
  logic [1:0]             search_step_next;
  logic                   settling;
  logic                   settling_next;
  logic [2:0]             band_trial;
  logic [2:0]             band_trial_next;
  logic [2:0]             band_t3;
  logic [2:0]             band_t3_next;
  logic [COUNT_WIDTH-1:0] count_t3;
  logic [COUNT_WIDTH-1:0] count_t3_next;
  logic [2:0]             band_result;
  logic [2:0]             band_result_next;
  logic                   search_failed;
  logic                   search_failed_next;
  logic                   count_high;
  logic                   trial_msb;
  logic [COUNT_WIDTH-1:0] error_now;
  logic [COUNT_WIDTH-1:0] error_t3;
  logic [COUNT_WIDTH-1:0] step_size;
  logic [COUNT_WIDTH-1:0] nearest_error;
  logic                   neighbour_nearer;
  logic                   search_miss;
  logic                   nearer_seen;
  logic                   miss_seen;
  logic                   deciding;
  logic                   deciding_next;
  logic                   reaching;
  logic                   reaching_next;
  logic [COUNT_WIDTH-1:0] count_near;
  logic [COUNT_WIDTH:0]   reach_total;
  logic [COUNT_WIDTH:0]   reach_error;
  logic                   reach_miss;
  logic                   reach_seen;

  logic [4:0]             samp_code_next;
  logic [4:0]             samp_bit;
  logic [4:0]             samp_bit_next;
  logic [4:0]             samp_kept;
  logic                   samp_last;
  logic                   samp_cal_fail_next;

  logic [1:0]             inj_failures;
  logic [1:0]             inj_failures_next;
  logic                   give_up;
  logic                   give_up_next;
  logic                   attempt_failed;
  logic                   cal_fail_next;
  logic [7:0]             loss_next;

  logic                   restart_taken;
  logic                   search_retry;
  logic                   search_start;
  logic                   samp_start;
  logic                   settle_done;
  logic                   step_done;
  logic                   enter;

  assign mode_now = (mode == 2'd3) ? MODE_AUTO : mode;

  // WINDOW COUNT
  // The windows read div_count one cycle late (count_seen), so the next cycle's count is
  // already known and window_count can be a register, which keeps the subtraction out of the
  // next-state logic. It always equals count_seen - window_base.
  assign window_end    = (window_cycle == 6'd63);
  assign window_good   = (window_count == TARGET);
  assign window_reload = window_restart || window_end;
  assign span_reloaded = div_count - count_seen;
  assign span_running  = div_count - window_base;

  // ERROR SIGN STATISTICS
  // The sign comes from a falling-edge register and is taken again on the rising edge, so
  // its statistics have a whole period.
  assign balance_now     = balance + (error_seen ? 8'sd1 : -8'sd1);
  assign balanced        = (balance_now <= BALANCE_MAX) && (balance_now >= -BALANCE_MAX);
  assign signs_early     = (balance_now > 8'sd0);
  assign one_sided       = (run_length > RUN_WIDTH'(ONE_SIDED_LIMIT));

  // BAND SEARCH ARITHMETIC
  assign count_high       = (window_count >= TARGET);
  assign trial_msb        = band_trial[2];
  assign error_now        = count_high ? window_count - TARGET : TARGET - window_count;
  assign error_t3         = (count_t3 >= TARGET) ? count_t3 - TARGET : TARGET - count_t3;
  assign step_size        = (count_t3 >= window_count) ? count_t3 - window_count : window_count - count_t3;
  assign neighbour_nearer = (error_now < error_t3);
  assign nearest_error    = neighbour_nearer ? error_now : error_t3;
  assign search_miss      = ({nearest_error, 1'b0} > {1'b0, step_size});

  // A band more than half a step from the target, as the end bands can be, is counted for a
  // second window and kept when both windows together lie within its reach.
  assign reach_total = {1'b0, count_near} + {1'b0, window_count};
  assign reach_error = (reach_total >= TARGET_TWO) ? reach_total - TARGET_TWO : TARGET_TWO - reach_total;
  assign reach_miss  = (reach_error > (COUNT_WIDTH + 1)'(REACH_COUNTS));

  // SAMP SEARCH ARITHMETIC
  // A later samp gives more early signs, so an early majority clears the bit on trial.
  assign samp_kept = signs_early ? (samp_code & ~samp_bit) : samp_code;
  assign samp_last = samp_bit[0];

  always_comb begin
    if (state == SAMP_CAL)
      settle_limit = (samp_bit == SAMP_MID) ? TIMER_WIDTH'(SETTLE_CYCLES) : TIMER_WIDTH'(CAL_STEP_CYCLES);
    else
      settle_limit = (search_step == 2'd0) ? TIMER_WIDTH'(PRESET_CYCLES) : TIMER_WIDTH'(SETTLE_CYCLES);
  end

  // NEXT STATE
  always_comb begin
    state_next         = state;
    restart_taken      = 1'b0;
    search_retry       = 1'b0;
    settle_done        = 1'b0;
    step_done          = 1'b0;
    hold_start         = 1'b0;
    holding_next       = holding;
    attempt_failed     = 1'b0;
    search_step_next   = search_step;
    settling_next      = settling;
    band_trial_next    = band_trial;
    band_t3_next       = band_t3;
    count_t3_next      = count_t3;
    band_result_next   = band_result;
    search_failed_next = search_failed;
    samp_code_next     = samp_code;
    samp_bit_next      = samp_bit;
    samp_cal_fail_next = samp_cal_fail;
    deciding_next      = 1'b0;
    reaching_next      = reaching;
    inj_failures_next  = inj_failures;
    give_up_next       = give_up;
    cal_fail_next      = cal_fail;
    loss_next          = loss_count;

    if (!enable) begin
      state_next = IDLE;
    end else if (state == IDLE) begin
      case (mode_now)
        MODE_PLL: state_next = PLL_ACQ;
        MODE_INJ: state_next = INJ_ON;
        default:  state_next = RESET;
      endcase
    end else if (restart_search && !(mode_now == MODE_AUTO && (state == RESET || state == BIAS_WAIT))) begin
      restart_taken = 1'b1;
      case (mode_now)
        MODE_PLL: state_next = PLL_ACQ;
        MODE_INJ: state_next = INJ_ON;
        default:  state_next = BAND_SEARCH;
      endcase
    end else if (restart_mode && !(mode_now == MODE_AUTO &&
                                   (state == RESET || state == BIAS_WAIT || state == BAND_SEARCH))) begin
      // An automatic start still on its way to a band finishes its search first
      restart_taken = 1'b1;
      if (mode_now == MODE_INJ)
        state_next = INJ_ON;
      else
        state_next = PLL_ACQ;
    end else begin
      case (state)
        RESET: state_next = BIAS_WAIT;

        BIAS_WAIT:
          if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1))
            state_next = BAND_SEARCH;

        BAND_SEARCH: begin
          if (override_en) begin
            if (timer == TIMER_WIDTH'(PRESET_CYCLES - 1))
              state_next = PLL_ACQ;
          end else if (deciding && reaching) begin
            // Second window of the nearer band, decided like the last trial
            reaching_next = 1'b0;
            if (!reach_seen) begin
              band_result_next   = band_trial;
              search_failed_next = 1'b0;
              state_next         = PLL_ACQ;
            end else if (search_failed) begin
              cal_fail_next = 1'b1;
              state_next    = CAL_FAIL;
            end else begin
              search_failed_next = 1'b1;
              search_retry       = 1'b1;
            end
          end else if (deciding) begin
            // Last trial, decided in the cycle after its window on the comparisons
            // registered there
            band_result_next = nearer_seen ? band_trial : band_t3;
            if (miss_seen) begin
              band_trial_next = nearer_seen ? band_trial : band_t3;
              reaching_next   = 1'b1;
              step_done       = 1'b1;
              settling_next   = 1'b1;
            end else begin
              search_failed_next = 1'b0;
              state_next         = PLL_ACQ;
            end
          end else if (settling) begin
            if (timer == settle_limit - 1'b1) begin
              settling_next = 1'b0;
              settle_done   = 1'b1;
            end
          end else if (window_end && reaching) begin
            deciding_next = 1'b1;
          end else if (window_end) begin
            step_done     = 1'b1;
            settling_next = 1'b1;
            case (search_step)
              2'd0: begin
                band_trial_next  = {count_high, 2'b10};
                search_step_next = 2'd1;
              end
              2'd1: begin
                band_trial_next  = {trial_msb, count_high, 1'b1};
                search_step_next = 2'd2;
              end
              2'd2: begin
                band_t3_next  = band_trial;
                count_t3_next = window_count;
                if (window_good) begin
                  band_result_next   = band_trial;
                  search_failed_next = 1'b0;
                  state_next         = PLL_ACQ;
                end else begin
                  // Neighbour on the side of the error. Past the slowest band
                  // band 6 is counted instead, which still gives the band step.
                  search_step_next = 2'd3;
                  if (!count_high)
                    band_trial_next = band_trial - 3'd1;
                  else if (band_trial == 3'd7)
                    band_trial_next = 3'd6;
                  else
                    band_trial_next = band_trial + 3'd1;
                end
              end
              default: deciding_next = 1'b1;
            endcase
          end
        end

        // Two good windows start the hold, and a wrong window during the hold
        // cancels it and counts towards the window limit like any other.
        PLL_ACQ:
          if (window_end && !(window_good && (good_seen || holding))) begin
            holding_next = 1'b0;
            if (windows_seen == 3'(MAX_WINDOWS - 1) && mode_now == MODE_AUTO)
              state_next = BAND_SEARCH;
          end else if (!holding) begin
            if (window_end) begin
              holding_next = 1'b1;
              hold_start   = 1'b1;
            end
          end else if (timer == TIMER_WIDTH'(HOLD_CYCLES - 1)) begin
            if (mode_now == MODE_PLL || give_up)
              state_next = PLL_LOCKED;
            else if (mode_now == MODE_INJ || samp_override_en)
              state_next = INJ_ON;
            else
              state_next = SAMP_CAL;
          end

        SAMP_CAL:
          if (samp_override_en) begin
            state_next = INJ_ON;
          end else if (settling) begin
            if (timer == settle_limit - 1'b1) begin
              settling_next = 1'b0;
              settle_done   = 1'b1;
            end
          end else if (window_end) begin
            if (!window_good) begin
              state_next     = PLL_ACQ;
              attempt_failed = 1'b1;
            end else if (samp_last) begin
              samp_code_next = samp_kept;
              if (samp_kept == 5'd0 || samp_kept == SAMP_TOP) begin
                state_next         = PLL_ACQ;
                attempt_failed     = 1'b1;
                samp_cal_fail_next = 1'b1;
              end else begin
                state_next         = INJ_ON;
                samp_cal_fail_next = 1'b0;
              end
            end else begin
              step_done      = 1'b1;
              settling_next  = 1'b1;
              samp_code_next = samp_kept | (samp_bit >> 1);
              samp_bit_next  = samp_bit >> 1;
            end
          end

        INJ_ON:
          if (window_end) begin
            if (window_good && balanced) begin
              state_next        = LOCKED;
              inj_failures_next = 2'd0;
            end else if (windows_seen == 3'(MAX_WINDOWS - 1) && mode_now == MODE_AUTO) begin
              state_next     = PLL_ACQ;
              attempt_failed = 1'b1;
            end
          end

        LOCKED:
          if ((window_end && !window_good) || one_sided) begin
            if (mode_now == MODE_INJ)
              state_next = INJ_ON;
            else
              state_next = PLL_ACQ;
            if (loss_count != 8'hFF)
              loss_next = loss_count + 8'd1;
          end

        PLL_LOCKED:
          if (window_end && !window_good) begin
            state_next = PLL_ACQ;
            if (loss_count != 8'hFF)
              loss_next = loss_count + 8'd1;
          end

        default: ;
      endcase
    end

    // Third failed injection attempt
    if (attempt_failed) begin
      if (inj_failures == 2'(INJ_ATTEMPTS - 1))
        give_up_next = 1'b1;
      else
        inj_failures_next = inj_failures + 2'd1;
    end

    // Fresh start clears the failure history
    if (state_next == IDLE || restart_taken) begin
      search_failed_next = 1'b0;
      inj_failures_next  = 2'd0;
      give_up_next       = 1'b0;
      cal_fail_next      = 1'b0;
      samp_cal_fail_next = 1'b0;
    end

    if (state_next != state || restart_taken)
      holding_next = 1'b0;

    search_start = (state_next == BAND_SEARCH) &&
                   (state != BAND_SEARCH || restart_taken || search_retry);
    if (search_start) begin
      search_step_next = 2'd0;
      band_trial_next  = 3'b100;
      settling_next    = 1'b1;
      reaching_next    = 1'b0;
    end

    samp_start = (state_next == SAMP_CAL) && (state != SAMP_CAL);
    if (samp_start) begin
      samp_code_next = SAMP_MID;
      samp_bit_next  = SAMP_MID;
      settling_next  = 1'b1;
    end
  end

  assign enter          = (state_next != state) || restart_taken;
  assign window_restart = enter || settle_done || search_retry;

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      window_cycle  <= '0;
      count_seen    <= '0;
      window_base   <= '0;
      window_count  <= '0;
      windows_seen  <= '0;
      good_seen     <= 1'b0;
      holding       <= 1'b0;
      balance       <= '0;
      run_length    <= '0;
      error_seen    <= 1'b0;
      last_error    <= 1'b0;
      search_step   <= '0;
      settling      <= 1'b0;
      band_trial    <= '0;
      band_t3       <= '0;
      count_t3      <= '0;
      band_result   <= '0;
      search_failed <= 1'b0;
      deciding      <= 1'b0;
      reaching      <= 1'b0;
      count_near    <= '0;
      reach_seen    <= 1'b0;
      nearer_seen   <= 1'b0;
      miss_seen     <= 1'b0;
      samp_code     <= SAMP_MID;
      samp_bit      <= SAMP_MID;
      samp_cal_fail <= 1'b0;
      inj_failures  <= '0;
      give_up       <= 1'b0;
      cal_fail      <= 1'b0;
      loss_count    <= '0;
    end else begin
      state         <= state_next;
      holding       <= holding_next;
      search_step   <= search_step_next;
      settling      <= settling_next;
      band_trial    <= band_trial_next;
      band_t3       <= band_t3_next;
      count_t3      <= count_t3_next;
      band_result   <= band_result_next;
      search_failed <= search_failed_next;
      deciding      <= deciding_next;
      reaching      <= reaching_next;
      reach_seen    <= reach_miss;           // read only when deciding
      if (deciding_next && !reaching)
        count_near <= neighbour_nearer ? window_count : count_t3;
      nearer_seen   <= neighbour_nearer;  // read only when deciding
      miss_seen     <= search_miss;
      samp_code     <= samp_code_next;
      samp_bit      <= samp_bit_next;
      samp_cal_fail <= samp_cal_fail_next;
      inj_failures  <= inj_failures_next;
      give_up       <= give_up_next;
      cal_fail      <= cal_fail_next;
      loss_count    <= loss_next;

      if (enter || step_done || search_retry || hold_start)
        timer <= '0;
      else if (timer != TIMER_MAX)
        timer <= timer + 1'b1;

      count_seen   <= div_count;
      window_count <= window_reload ? span_reloaded : span_running;
      if (window_reload)
        window_base <= count_seen;
      if (window_restart)
        window_cycle <= '0;
      else
        window_cycle <= window_cycle + 6'd1;

      // Windows during the hold are not counted unless they are wrong
      if (enter) begin
        windows_seen <= '0;
        good_seen    <= 1'b0;
      end else if (window_end) begin
        if (!(holding && window_good) && windows_seen != 3'd7)
          windows_seen <= windows_seen + 3'd1;
        good_seen <= window_good;
      end

      if (window_restart || window_end)
        balance <= '0;
      else
        balance <= balance_now;

      error_seen <= error_early;
      last_error <= error_seen;
      if (enter)
        run_length <= '0;
      else if (error_seen != last_error)
        run_length <= RUN_WIDTH'(1);
      else if (!(&run_length))
        run_length <= run_length + 1'b1;
    end
  end

  // OUTPUTS
  // Decoded from the next state and registered, so no decode glitch reaches
  // the analog blocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= '0;
      preset   <= 1'b0;
      kick     <= 1'b0;
      pfd_en   <= 1'b0;
      inj_en   <= 1'b0;
      lowcur   <= 1'b0;
      track_on <= 1'b0;
      lock     <= 1'b0;
      pll_mode <= 1'b0;
    end else begin
      if (override_en)
        band <= override_band;
      else if (state_next == BAND_SEARCH)
        band <= band_trial_next;
      else
        band <= band_result_next;

      preset   <= (state_next == RESET) || (state_next == BIAS_WAIT) ||
                  (state_next == BAND_SEARCH) || (state_next == CAL_FAIL);
      kick     <= (state_next == BIAS_WAIT);
      pfd_en   <= (state_next == PLL_ACQ) || (state_next == PLL_LOCKED);
      inj_en   <= (state_next == SAMP_CAL) || (state_next == INJ_ON) || (state_next == LOCKED);
      lowcur   <= (state_next == SAMP_CAL) || (state_next == INJ_ON) || (state_next == LOCKED);
      track_on <= (state_next == INJ_ON) || (state_next == LOCKED);
      lock     <= (state_next == LOCKED) || (state_next == PLL_LOCKED);
      pll_mode <= (state_next == PLL_LOCKED);
    end
  end

  // The samp trim moves on the falling edge, so a new code never lands while the
  // pulse generator is timing samp from the rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      samp_trim <= SAMP_MID;
    else
      samp_trim <= samp_override_en ? samp_override_code : samp_code;
  end

  assign state_code = state;

endmodule
