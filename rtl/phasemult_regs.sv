// =============================================================================
// phasemult_regs.sv : control, test, status and loss registers
// =============================================================================

module phasemult_regs
  import phasemult_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [2:0] band,
  input  logic [2:0] state,
  input  logic       lost,
  output logic       enable,
  output logic [1:0] mult,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic       short_counts,
  output logic       restart
);

  logic [6:0] ctrl;
  logic       test;
  logic [7:0] loss;

  // ---------------------------------------------------------------------------
  // Writable registers and loss count
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl <= 7'h01;
      test <= 1'b0;
      loss <= 8'd0;
    end else begin
      if (we && addr == ADDR_CTRL) ctrl <= wdata[6:0];
      if (we && addr == ADDR_TEST) test <= wdata[0];
      if (lost && loss != 8'hff)   loss <= loss + 1'b1;
    end
  end

  // Restart on a changed override or count setting, never on mult
  assign restart = we && ((addr == ADDR_CTRL && wdata[6:3] != ctrl[6:3]) ||
                          (addr == ADDR_TEST && wdata[0] != test));

  assign enable        = ctrl[0];
  assign mult          = ctrl[2:1];
  assign override_en   = ctrl[3];
  assign override_band = ctrl[6:4];
  assign short_counts  = test;

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------

  always_comb begin
    case (addr)
      ADDR_CTRL:   rdata = {1'b0, ctrl};
      ADDR_TEST:   rdata = {7'd0, test};
      ADDR_STATUS: rdata = {state, band, cal_fail, locked};
      ADDR_LOSS:   rdata = loss;
    endcase
  end

endmodule
