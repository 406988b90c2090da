// =============================================================================
// phasemult_regs.sv : control, status, loss and monitor registers
// =============================================================================

module phasemult_regs
  import phasemult_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [2:0] band,
  input  logic [2:0] state,
  input  logic       lost,
  input  logic       mon_busy,
  input  logic       mon_done,
  input  logic       mon_duty_sel,
  input  logic       mon_duty_fail,
  input  logic [3:0] mon_pair,
  input  logic       mon_space_fail,
  output logic       enable,
  output logic [1:0] mult,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic       short_counts,
  output logic       restart,
  output logic       mon_start,
  output logic [1:0] mon_offset
);

  logic [6:0]             ctrl;
  logic                   test;
  logic [7:0]             loss;
  logic                   mon_complete;
  logic [1:0]             duty_fails;
  logic [SPACE_PAIRS-1:0] space_fails;

  // ---------------------------------------------------------------------------
  // Writable registers and loss count
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl       <= 7'h01;
      test       <= 1'b0;
      loss       <= 8'd0;
      mon_offset <= 2'd0;
    end else begin
      if (we && addr == ADDR_CTRL)    ctrl       <= wdata[6:0];
      if (we && addr == ADDR_TEST)    test       <= wdata[0];
      if (we && addr == ADDR_MONCTRL) mon_offset <= wdata[2:1];
      if (lost && loss != 8'hff)      loss       <= loss + 1'b1;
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
  // Monitor results
  // ---------------------------------------------------------------------------
  // Fail bits are sticky until the next start. They sit on the register reset
  // so that a finished result survives a lost reference, which stops a run
  // that is still busy and leaves done low.

  assign mon_start = we && addr == ADDR_MONCTRL && wdata[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mon_complete <= 1'b0;
      duty_fails   <= '0;
      space_fails  <= '0;
    end else if (mon_start) begin
      mon_complete <= 1'b0;
      duty_fails   <= '0;
      space_fails  <= '0;
    end else begin
      if (mon_done) mon_complete <= 1'b1;
      if (mon_duty_fail) duty_fails[mon_duty_sel] <= 1'b1;
      for (int k = 0; k < SPACE_PAIRS; k++)
        if (mon_space_fail && mon_pair == 4'(k)) space_fails[k] <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------

  logic [7:0] mon_status, pairs_low, pairs_high;

  assign mon_status = {3'd0, |{duty_fails, space_fails}, duty_fails, mon_busy, mon_complete};
  assign pairs_low  = space_fails[7:0];
  assign pairs_high = {4'd0, space_fails[11:8]};

  always_comb begin
    case (addr)
      ADDR_CTRL:      rdata = {1'b0, ctrl};
      ADDR_TEST:      rdata = {7'd0, test};
      ADDR_STATUS:    rdata = {state, band, cal_fail, locked};
      ADDR_LOSS:      rdata = loss;
      ADDR_MONCTRL:   rdata = {5'd0, mon_offset, 1'b0};
      ADDR_MONSTATUS: rdata = mon_status;
      ADDR_MONPAIRLO: rdata = pairs_low;
      ADDR_MONPAIRHI: rdata = pairs_high;
    endcase
  end

endmodule
