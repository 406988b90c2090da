// =============================================================================
// reset_tb.sv : unknown outputs of the logic after reset
// =============================================================================

module reset_tb;

  import phasemult_pkg::*;

  localparam int OUTPUT_BITS = 10 + 4 * 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:1] q = '0;
  logic        ref_lost = 1'b0;
  logic        reg_we = 1'b0;
  logic [1:0]  reg_addr = 2'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic        bias_en, preset, pfd_en, locked, cal_fail;
  logic [2:0]  band;
  logic [1:0]  mult;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic [7:0]             rdata [4];
  int                     count;

  phasemult_ctrl dut (.*);

  always #0.75 clk = !clk;

  // ---------------------------------------------------------------------------
  // Output sweep
  // ---------------------------------------------------------------------------

  task automatic sample(input string when);
    for (int a = 0; a < 4; a++) begin
      reg_addr = a[1:0];
      #0.01;
      rdata[a] = reg_rdata;
    end
    outputs = {bias_en, preset, pfd_en, band, mult, locked, cal_fail,
               rdata[3], rdata[2], rdata[1], rdata[0]};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    $display("%-8s bias_en %b preset %b pfd_en %b band %b mult %b locked %b cal_fail %b",
             when, bias_en, preset, pfd_en, band, mult, locked, cal_fail);
    $display("%-8s CTRL %b TEST %b STATUS %b LOSS %b",
             when, rdata[0], rdata[1], rdata[2], rdata[3]);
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
