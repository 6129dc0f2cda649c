// One-vector wrapper of the control logic for d_cosim under Verilator.
module realock_cosim (
  input  logic [17:0] din,
  output logic [20:0] dout
);

  logic       refclk;
  logic       div;
  logic       bb;
  logic       bbpol;
  logic       rst_n;
  logic       wr_en;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [2:0] band;
  logic [2:0] trim;
  logic [4:0] samp_trim;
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
  logic       samp_cal_fail;
  logic [7:0] rdata;

  // d_cosim hands its first listed node to the most significant bit, so the
  // concatenations below read in the order of the nodes on the instance line.
  assign {refclk, div, bb, bbpol, rst_n, wr_en,
          addr[0], addr[1], addr[2], addr[3],
          wdata[0], wdata[1], wdata[2], wdata[3],
          wdata[4], wdata[5], wdata[6], wdata[7]} = din;

  assign dout = {band[0], band[1], band[2], trim[0], trim[1], trim[2],
                 samp_trim[0], samp_trim[1], samp_trim[2], samp_trim[3], samp_trim[4],
                 nsel[0], nsel[1], inj_en, pfd_en, lowcur, trk_up, trk_dn,
                 preset, kick, lock};

  realock_ctrl ctrl (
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

endmodule
