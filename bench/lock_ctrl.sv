// =============================================================================
// lock_ctrl.sv : control logic as the lock bench runs it
// =============================================================================
// d_cosim top for the transistor lock run. Every bridge output sits at 0 V at
// the operating point, before the logic has run, so preset leaves inverted
// and the deck's bridge inverts it back. The operating point then sees the
// reset values: preset high, bias_en and the rest low. The monitor is never
// started here, so its flags are tied to a passing level and its outputs to
// the cells are left open.

`timescale 1ps / 1ps

module lock_ctrl #(
  parameter int BAND = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:1] q,
  input  logic        ref_lost,
  output logic        preset_n,
  output logic        bias_en,
  output logic        pfd_en,
  output logic [2:0]  band,
  output logic [1:0]  mult,
  output logic        locked,
  output logic        cal_fail
);

  import phasemult_pkg::*;

  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       preset;
  logic [3:0] cycle;
  logic       duty_clk, duty_sel, space_sign;
  logic [3:0] space_pair;
  logic [1:0] space_offset;

  phasemult_ctrl ctrl (
    .clk          (clk),
    .rst_n        (rst_n),
    .q            (q),
    .ref_lost     (ref_lost),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .bias_en      (bias_en),
    .preset       (preset),
    .pfd_en       (pfd_en),
    .band         (band),
    .mult         (mult),
    .locked       (locked),
    .cal_fail     (cal_fail),
    .duty_flag    (1'b0),
    .space_flag   (1'b0),
    .duty_clk     (duty_clk),
    .duty_sel     (duty_sel),
    .space_pair   (space_pair),
    .space_sign   (space_sign),
    .space_offset (space_offset)
  );

  assign preset_n = !preset;

  // ---------------------------------------------------------------------------
  // Register writes
  // ---------------------------------------------------------------------------
  // Band override and short counts, written on the falling clock edge once the
  // register reset has been released. Short counts cut the bias-settle and
  // lock counts, which would otherwise double the length of the run.

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= '0;
      reg_we    <= 1'b0;
      reg_addr  <= ADDR_CTRL;
      reg_wdata <= '0;
    end else begin
      if (cycle != 4'hf) cycle <= cycle + 1'b1;
      reg_we <= 1'b0;
      if (cycle == 4'd3) begin
        reg_we    <= 1'b1;
        reg_addr  <= ADDR_CTRL;
        reg_wdata <= {1'b0, 3'(BAND), 1'b1, 2'b00, 1'b1};
      end
      if (cycle == 4'd4) begin
        reg_we    <= 1'b1;
        reg_addr  <= ADDR_TEST;
        reg_wdata <= 8'h01;
      end
    end
  end

endmodule
