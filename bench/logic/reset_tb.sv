// =============================================================================
// reset_tb.sv : unknown outputs of the logic after reset
// =============================================================================

module reset_tb;

  import phasemult_pkg::*;

  localparam int REGISTERS   = 8;
  localparam int OUTPUT_BITS = 10 + 9 + REGISTERS * 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:1] q = '0;
  logic        ref_lost = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic        bias_en, preset, pfd_en, locked, cal_fail;
  logic [2:0]  band;
  logic [1:0]  mult;

  // Monitor flags unknown, as the cells give them before their first strobe
  logic        duty_flag = 1'bx;
  logic        space_flag = 1'bx;
  logic        duty_clk, duty_sel, space_sign;
  logic [3:0]  space_pair;
  logic [1:0]  space_offset;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic [7:0]             rdata [REGISTERS];
  int                     count;

  phasemult_ctrl dut (.*);

  always #0.75 clk = !clk;

  // ---------------------------------------------------------------------------
  // Output sweep
  // ---------------------------------------------------------------------------

  task automatic sample(input string when);
    for (int a = 0; a < REGISTERS; a++) begin
      reg_addr = a[2:0];
      #0.01;
      rdata[a] = reg_rdata;
    end
    outputs = {bias_en, preset, pfd_en, band, mult, locked, cal_fail,
               duty_clk, duty_sel, space_pair, space_sign, space_offset,
               rdata[7], rdata[6], rdata[5], rdata[4],
               rdata[3], rdata[2], rdata[1], rdata[0]};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    $display("%-8s bias_en %b preset %b pfd_en %b band %b mult %b locked %b cal_fail %b",
             when, bias_en, preset, pfd_en, band, mult, locked, cal_fail);
    $display("%-8s duty_clk %b duty_sel %b space_pair %b space_sign %b space_offset %b",
             when, duty_clk, duty_sel, space_pair, space_sign, space_offset);
    $display("%-8s CTRL %b TEST %b STATUS %b LOSS %b",
             when, rdata[0], rdata[1], rdata[2], rdata[3]);
    $display("%-8s MONCTRL %b MONSTATUS %b MONPAIRLO %b MONPAIRHI %b",
             when, rdata[4], rdata[5], rdata[6], rdata[7]);
  endtask

  // ---------------------------------------------------------------------------
  // Reset, release, count
  // ---------------------------------------------------------------------------

  initial begin
    repeat (5) @(posedge clk);
    #0.1 sample("reset");

    @(negedge clk) rst_n = 1'b1;
    repeat (SYNC_STAGES + 3) @(posedge clk);
    #0.1 sample("release");

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
