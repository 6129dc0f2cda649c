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
  output logic       enable,
  output logic [1:0] mode,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic [1:0] nsel,
  output logic [2:0] trim,
  output logic       restart,
  output logic [7:0] rdata
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_NSEL   = 4'h1;
  localparam logic [3:0] ADDR_TRIM6  = 4'h2;
  localparam logic [3:0] ADDR_TRIM7  = 4'h3;
  localparam logic [3:0] ADDR_TRIM8  = 4'h4;
  localparam logic [3:0] ADDR_STATE  = 4'h8;
  localparam logic [3:0] ADDR_STATUS = 4'h9;
  localparam logic [3:0] ADDR_LOSS   = 4'hA;

  logic [6:0] ctrl;
  logic [2:0] trim6;
  logic [2:0] trim7;
  logic [2:0] trim8;

  assign enable        = ctrl[0];
  assign mode          = ctrl[2:1];
  assign override_en   = ctrl[3];
  assign override_band = ctrl[6:4];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl  <= '0;
      nsel  <= 2'd2;
      trim6 <= 3'd4;
      trim7 <= 3'd4;
      trim8 <= 3'd4;
    end else if (wr_en) begin
      case (addr)
        ADDR_CTRL:  ctrl  <= wdata[6:0];
        ADDR_NSEL:  nsel  <= wdata[1:0];
        ADDR_TRIM6: trim6 <= wdata[2:0];
        ADDR_TRIM7: trim7 <= wdata[2:0];
        ADDR_TRIM8: trim8 <= wdata[2:0];
        default: ;
      endcase
    end
  end

  // Restart the search on any write of N, or on a changed band override
  assign restart = wr_en && ((addr == ADDR_NSEL) ||
                             (addr == ADDR_CTRL && wdata[6:3] != ctrl[6:3]));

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
      ADDR_CTRL:   rdata = {1'b0, ctrl};
      ADDR_NSEL:   rdata = {6'd0, nsel};
      ADDR_TRIM6:  rdata = {5'd0, trim6};
      ADDR_TRIM7:  rdata = {5'd0, trim7};
      ADDR_TRIM8:  rdata = {5'd0, trim8};
      ADDR_STATE:  rdata = {4'd0, state};
      ADDR_STATUS: rdata = {2'd0, pll_mode, cal_fail, lock, band};
      ADDR_LOSS:   rdata = loss_count;
      default:     rdata = 8'd0;
    endcase
  end

endmodule
