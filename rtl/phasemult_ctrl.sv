// =============================================================================
// phasemult_ctrl.sv : phase multiplier control logic
// =============================================================================

module phasemult_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:1] q,
  input  logic        ref_lost,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic        bias_en,
  output logic        preset,
  output logic        pfd_en,
  output logic [2:0]  band,
  output logic [1:0]  mult,
  output logic        locked,
  output logic        cal_fail,
  input  logic        duty_flag,
  input  logic        space_flag,
  output logic        duty_clk,
  output logic        duty_sel,
  output logic [3:0]  space_pair,
  output logic        space_sign,
  output logic [1:0]  space_offset
);

  logic        regs_rst_n;
  logic        seq_rst_n;
  logic [13:1] word;
  logic        short_line, two_runs, long_line, in_window;
  logic        enable, restart, override_en, short_counts, lost;
  logic [2:0]  override_band, state;
  logic        mon_start, mon_busy, mon_done, mon_duty_fail, mon_space_fail;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------
  // ref_lost clears the sequencer at once, with no reference edge, and its
  // release waits for two edges of the returning reference. The sequencer's
  // reset also turns the bias down, so the stopped part draws little supply.
  // The registers see rst_n alone so that CTRL and TEST survive a lost
  // reference.

  phasemult_reset_sync regs_reset (
    .clk    (clk),
    .arst_n (rst_n),
    .rst_n  (regs_rst_n)
  );

  phasemult_reset_sync seq_reset (
    .clk    (clk),
    .arst_n (rst_n && !ref_lost),
    .rst_n  (seq_rst_n)
  );

  // ---------------------------------------------------------------------------
  // Sampler word
  // ---------------------------------------------------------------------------

  phasemult_word_sync word_sync (
    .clk   (clk),
    .rst_n (seq_rst_n),
    .d     (q),
    .q     (word)
  );

  phasemult_word classes (
    .q          (word),
    .short_line (short_line),
    .two_runs   (two_runs),
    .long_line  (long_line),
    .in_window  (in_window)
  );

  // ---------------------------------------------------------------------------
  // Sequencer, monitor and registers
  // ---------------------------------------------------------------------------
  // The monitor shares the sequencer's reset, so a lost reference stops a run,
  // and it drives nothing of the loop.

  phasemult_seq sequencer (
    .clk           (clk),
    .rst_n         (seq_rst_n),
    .enable        (enable),
    .restart       (restart),
    .short_counts  (short_counts),
    .override_en   (override_en),
    .override_band (override_band),
    .short_line    (short_line),
    .two_runs      (two_runs),
    .long_line     (long_line),
    .in_window     (in_window),
    .state         (state),
    .band          (band),
    .bias_en       (bias_en),
    .preset        (preset),
    .pfd_en        (pfd_en),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .lost          (lost)
  );

  phasemult_monitor monitor (
    .clk        (clk),
    .rst_n      (seq_rst_n),
    .start      (mon_start),
    .duty_flag  (duty_flag),
    .space_flag (space_flag),
    .duty_clk   (duty_clk),
    .duty_sel   (duty_sel),
    .space_pair (space_pair),
    .space_sign (space_sign),
    .busy       (mon_busy),
    .done       (mon_done),
    .duty_fail  (mon_duty_fail),
    .space_fail (mon_space_fail)
  );

  phasemult_regs registers (
    .clk            (clk),
    .rst_n          (regs_rst_n),
    .we             (reg_we),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .rdata          (reg_rdata),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .band           (band),
    .state          (state),
    .lost           (lost),
    .mon_busy       (mon_busy),
    .mon_done       (mon_done),
    .mon_duty_sel   (duty_sel),
    .mon_duty_fail  (mon_duty_fail),
    .mon_pair       (space_pair),
    .mon_space_fail (mon_space_fail),
    .enable         (enable),
    .mult           (mult),
    .override_en    (override_en),
    .override_band  (override_band),
    .short_counts   (short_counts),
    .restart        (restart),
    .mon_start      (mon_start),
    .mon_offset     (space_offset)
  );

endmodule
