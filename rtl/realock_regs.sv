// Control, divide ratio and trim registers with status read-back.
module realock_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic [3:0] state,
  input  logic [2:0] band,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       pll_mode,
  input  logic [7:0] loss_count,
  input  logic [4:0] samp_code,
  input  logic       samp_cal_fail,
  output logic       enable,
  output logic [1:0] mode,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic [1:0] nsel,
  output logic [2:0] trim,
  output logic       samp_override_en,
  output logic [4:0] samp_override_code,
  output logic       restart_search,
  output logic       restart_mode,
  output logic [7:0] rdata
);

  localparam logic [3:0] ADDR_CTRL        = 4'h0;
  localparam logic [3:0] ADDR_NSEL        = 4'h1;
  localparam logic [3:0] ADDR_TRIM6       = 4'h2;
  localparam logic [3:0] ADDR_TRIM7       = 4'h3;
  localparam logic [3:0] ADDR_TRIM8       = 4'h4;
  localparam logic [3:0] ADDR_SAMP_TRIM   = 4'h5;
  localparam logic [3:0] ADDR_STATE       = 4'h8;
  localparam logic [3:0] ADDR_STATUS      = 4'h9;
  localparam logic [3:0] ADDR_LOSS        = 4'hA;
  localparam logic [3:0] ADDR_SAMP_STATUS = 4'hB;

  logic [6:0] ctrl;
  logic [2:0] trim6;
  logic [2:0] trim7;
  logic [2:0] trim8;
  logic [5:0] samp_trim_reg;
  logic       write_ctrl;
  logic       band_changed;

  assign enable             = ctrl[0];
  assign mode               = ctrl[2:1];
  assign override_en        = ctrl[3];
  assign override_band      = ctrl[6:4];
  assign samp_override_code = samp_trim_reg[4:0];
  assign samp_override_en   = samp_trim_reg[5];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl          <= '0;
      nsel          <= 2'd2;
      trim6         <= 3'd4;
      trim7         <= 3'd4;
      trim8         <= 3'd4;
      samp_trim_reg <= 6'h10;
    end else if (wr_en) begin
      case (addr)
        ADDR_CTRL:      ctrl          <= wdata[6:0];
        ADDR_NSEL:      nsel          <= wdata[1:0];
        ADDR_TRIM6:     trim6         <= wdata[2:0];
        ADDR_TRIM7:     trim7         <= wdata[2:0];
        ADDR_TRIM8:     trim8         <= wdata[2:0];
        ADDR_SAMP_TRIM: samp_trim_reg <= wdata[5:0];
        default: ;
      endcase
    end
  end

  // RESTART REQUESTS
  // Registered, so the sequencer acts on them with the written values already in
  // place. A control write that changes enable is left to the sequencer's idle
  // handling.
  assign write_ctrl   = wr_en && (addr == ADDR_CTRL);
  assign band_changed = (wdata[6:3] != ctrl[6:3]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart_search <= 1'b0;
      restart_mode   <= 1'b0;
    end else begin
      restart_search <= (wr_en && addr == ADDR_NSEL) || (write_ctrl && band_changed);
      restart_mode   <= write_ctrl && !band_changed && wdata[0] && ctrl[0];
    end
  end

  // Trim for the selected N, where nsel 3 divides by 8
  always_comb begin
    case (nsel)
      2'd0:    trim = trim6;
      2'd1:    trim = trim7;
      default: trim = trim8;
    endcase
  end

  // READS
  always_comb begin
    case (addr)
      ADDR_CTRL:        rdata = {1'b0, ctrl};
      ADDR_NSEL:        rdata = {6'd0, nsel};
      ADDR_TRIM6:       rdata = {5'd0, trim6};
      ADDR_TRIM7:       rdata = {5'd0, trim7};
      ADDR_TRIM8:       rdata = {5'd0, trim8};
      ADDR_SAMP_TRIM:   rdata = {2'd0, samp_trim_reg};
      ADDR_STATE:       rdata = {4'd0, state};
      ADDR_STATUS:      rdata = {2'd0, pll_mode, cal_fail, lock, band};
      ADDR_LOSS:        rdata = loss_count;
      ADDR_SAMP_STATUS: rdata = {2'd0, samp_cal_fail, samp_code};
      default:          rdata = 8'd0;
    endcase
  end

endmodule
