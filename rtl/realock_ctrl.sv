// Control logic of the injection-locked clock multiplier, clocked by the reference.
module realock_ctrl (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       bb,
  input  logic       bbpol,
  input  logic       wr_en,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [2:0] band,
  output logic [2:0] trim,
  output logic [1:0] nsel,
  output logic       inj_en,
  output logic       pfd_en,
  output logic       lowcur,
  output logic       trk_up,
  output logic       trk_dn,
  output logic       preset,
  output logic       kick,
  output logic       lock,
  output logic       cal_fail,
  output logic [7:0] rdata,
  output logic [4:0] samp_trim,
  output logic       samp_cal_fail
);

  localparam int COUNT_WIDTH = 10;

  logic                   enable;
  logic [1:0]             mode;
  logic                   override_en;
  logic [2:0]             override_band;
  logic                   restart_search;
  logic                   restart_mode;
  logic                   samp_override_en;
  logic [4:0]             samp_override_code;
  logic [4:0]             samp_code;
  logic [3:0]             state_code;
  logic                   pll_mode;
  logic [7:0]             loss_count;
  logic [COUNT_WIDTH-1:0] div_gray;
  logic [COUNT_WIDTH-1:0] div_count;
  logic                   track_on;
  logic                   error_early;

  realock_regs registers (
    .clk                (refclk),
    .rst_n              (rst_n),
    .wr_en              (wr_en),
    .addr               (addr),
    .wdata              (wdata),
    .state              (state_code),
    .band               (band),
    .lock               (lock),
    .cal_fail           (cal_fail),
    .pll_mode           (pll_mode),
    .loss_count         (loss_count),
    .samp_code          (samp_code),
    .samp_cal_fail      (samp_cal_fail),
    .enable             (enable),
    .mode               (mode),
    .override_en        (override_en),
    .override_band      (override_band),
    .nsel               (nsel),
    .trim               (trim),
    .samp_override_en   (samp_override_en),
    .samp_override_code (samp_override_code),
    .restart_search     (restart_search),
    .restart_mode       (restart_mode),
    .rdata              (rdata)
  );

  realock_div_counter #(.WIDTH(COUNT_WIDTH)) div_counter (
    .div   (div),
    .rst_n (rst_n),
    .gray  (div_gray)
  );

  realock_count_sync #(.WIDTH(COUNT_WIDTH)) count_sync (
    .clk   (refclk),
    .rst_n (rst_n),
    .gray  (div_gray),
    .count (div_count)
  );

  realock_tracking tracking (
    .clk         (refclk),
    .rst_n       (rst_n),
    .bb          (bb),
    .bbpol       (bbpol),
    .track_on    (track_on),
    .error_early (error_early),
    .trk_up      (trk_up),
    .trk_dn      (trk_dn)
  );

  realock_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
    .clk                (refclk),
    .rst_n              (rst_n),
    .enable             (enable),
    .mode               (mode),
    .override_en        (override_en),
    .override_band      (override_band),
    .restart_search     (restart_search),
    .restart_mode       (restart_mode),
    .samp_override_en   (samp_override_en),
    .samp_override_code (samp_override_code),
    .div_count          (div_count),
    .error_early        (error_early),
    .state_code         (state_code),
    .band               (band),
    .inj_en             (inj_en),
    .pfd_en             (pfd_en),
    .lowcur             (lowcur),
    .preset             (preset),
    .kick               (kick),
    .track_on           (track_on),
    .lock               (lock),
    .cal_fail           (cal_fail),
    .pll_mode           (pll_mode),
    .loss_count         (loss_count),
    .samp_code          (samp_code),
    .samp_cal_fail      (samp_cal_fail),
    .samp_trim          (samp_trim)
  );

endmodule
