// Ring oscillator as an event-driven phase accumulator, with injection at both crossings of stage 0.
`timescale 1ns / 1fs
module ringcore_model (
  input  logic       ready,
  input  logic       kick,
  input  logic       pulse,
  input  logic [2:0] trim,
  input  int         ratio,
  input  real        centre_time,
  input  int         segment,
  input  real        seg_time,
  input  real        seg_vc1,
  input  real        seg_vctrl,
  input  real        seg_i_c1,
  input  real        seg_i_ctrl,
  input  real        tune_point,
  input  real        tune_freq,
  input  real        tune_gain,
  input  int         tune_update,
  input  real        detune,       // relative step of the ring frequency
  output logic       running,
  output logic       tap,          // toggles at every count of stage 2 that completes a division
  output real        phase,        // cycles of stage 0, rising at whole and falling at half cycles
  output real        phase_time,   // s
  output real        frequency,    // Hz at phase_time
  output real        pre_error,    // s, early positive, just before the last injection
  output int         injections
);
  import realock_model_pkg::*;

  localparam real STAGE2_LAG = 0.25;   // cycles from the rising crossing of stage 0 to that of p2
  localparam real RESOLUTION = 2e-15;  // s, below the 1 fs time step

  real  theta;
  real  t_last;
  real  tap_at;
  real  inject_at;
  real  f_now;
  bit   inject_pending;
  event wake;

  // Copies of the filter segment and tuning line now being integrated
  real  held_seg_time;
  real  held_vc1;
  real  held_vctrl;
  real  held_i_c1;
  real  held_i_ctrl;
  real  held_point;
  real  held_freq;
  real  held_gain;
  real  held_detune;
  real  held_decay;

  initial begin
    running        = 1'b0;
    tap            = 1'b0;
    phase          = 0.0;
    phase_time     = 0.0;
    frequency      = 0.0;
    pre_error      = 0.0;
    injections     = 0;
    theta          = 0.0;
    t_last         = 0.0;
    tap_at         = 0.0;
    inject_pending = 1'b0;
    held_seg_time  = 0.0;
    held_vc1       = 0.0;
    held_vctrl     = 0.0;
    held_i_c1      = 0.0;
    held_i_ctrl    = 0.0;
    held_point     = 0.0;
    held_freq      = 0.0;
    held_gain      = 0.0;
    held_detune    = 1.0;
    held_decay     = 1.0;
  end

  function automatic void hold_inputs();
    held_seg_time = seg_time;
    held_vc1      = seg_vc1;
    held_vctrl    = seg_vctrl;
    held_i_c1     = seg_i_c1;
    held_i_ctrl   = seg_i_ctrl;
    held_point    = tune_point;
    held_freq     = tune_freq;
    held_gain     = tune_gain;
    held_detune   = 1.0 + detune;
    held_decay    = (t_last == held_seg_time) ? 1.0 : filter_decay(t_last - held_seg_time);
  endfunction

  // PHASE
  // The tuning curve is drawn as its tangent at the start of each filter segment, and the phase
  // is the integral of that line in vctrl. The frequency at t is kept in f_now.
  function automatic void advance(input real t);
    real decay;
    real area;
    real cycles;
    real f;
    decay = (t == t_last) ? held_decay : filter_decay(t - held_seg_time);
    if (running && t > t_last) begin
      area = filter_vctrl_area(held_vc1, held_vctrl, held_i_c1, held_i_ctrl, t_last - held_seg_time,
                               t - held_seg_time, held_decay, decay);
      cycles = ((held_freq - held_gain * held_point) * (t - t_last) + held_gain * area) * held_detune;
      theta  = theta + ((cycles > F_MIN * (t - t_last)) ? cycles : F_MIN * (t - t_last));
    end
    f = (held_freq + held_gain * (filter_vctrl(held_vc1, held_vctrl, held_i_c1, held_i_ctrl,
                                               t - held_seg_time, decay) - held_point)) * held_detune;
    f_now      = (f > F_MIN) ? f : F_MIN;
    held_decay = decay;
    t_last     = t;
  endfunction

  function automatic void publish();
    phase      = theta;
    phase_time = t_last;
    frequency  = running ? f_now : 0.0;
  endfunction

  // INJECTION
  // The pulse pulls stage 0 towards the nearer of its two crossings by beta of the error.
  function automatic void inject();
    real nearest;
    real error;
    nearest    = $floor(2.0 * theta + 0.5) / 2.0;
    error      = theta - nearest;
    pre_error  = error / f_now;
    theta      = theta - beta[trim] * error;
    injections = injections + 1;
  endfunction

  // Moves the ring so that its error at time t is the given one, early positive
  task automatic place(input real t, input real error, input bit falling);
    real at_t;
    real wanted;
    advance($realtime * NS);
    at_t   = theta + f_now * (t - t_last);
    wanted = $floor(at_t) + (falling ? 0.5 : 0.0) + error * f_now;
    tap_at = tap_at + (wanted - at_t);
    theta  = theta + (wanted - at_t);
    -> wake;
  endtask

  // Starts the ring without kick, as a transistor run does from its initial conditions
  task automatic start();
    if (!running) begin
      running = 1'b1;
      t_last  = $realtime * NS;
      theta   = 0.0;
      tap_at  = STAGE2_LAG + ratio;
      -> wake;
    end
  endtask

  // EVENTS
  // The tuning line is redrawn after every filter segment, so one wake serves both.
  always @(tune_update or detune)
    -> wake;

  always @(posedge pulse)
    if (running) begin
      inject_at      = centre_time;
      inject_pending = 1'b1;
      -> wake;
    end

  // The equal-node state holds until kick forces stage 0 apart
  always @(posedge kick or posedge ready)
    if (ready && kick)
      start();

  initial begin : accumulator
    real now;
    real wait_time;
    wait (loaded);
    forever begin
      now = $realtime * NS;
      advance(now);
      hold_inputs();
      advance(now);
      if (inject_pending && now >= inject_at - RESOLUTION) begin
        inject();
        inject_pending = 1'b0;
      end
      if (running && (tap_at - theta) <= f_now * RESOLUTION) begin
        tap    = ~tap;
        tap_at = tap_at + ratio;
      end
      publish();

      if (running || inject_pending) begin
        wait_time = running ? (tap_at - theta) / f_now : 1.0;
        if (inject_pending && inject_at - now < wait_time)
          wait_time = inject_at - now;
        if (wait_time < RESOLUTION)
          wait_time = RESOLUTION;
        fork
          #(wait_time / NS);
          @(wake);
        join_any
        disable fork;
      end else begin
        @(wake);
      end
    end
  end

endmodule
