// =============================================================================
// phasemult_word_sync.sv : sampler word into the reference domain
// =============================================================================

module phasemult_word_sync
  import phasemult_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:1] d,
  output logic [13:1] q
);

  // Each bit is synchronised alone. The word can mix two samples for a cycle
  // while it moves, which the run filters downstream tolerate.
  logic [13:1] stages [SYNC_STAGES];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < SYNC_STAGES; i++) stages[i] <= '0;
    end else begin
      stages[0] <= d;
      for (int i = 1; i < SYNC_STAGES; i++) stages[i] <= stages[i - 1];
    end
  end

  assign q = stages[SYNC_STAGES - 1];

endmodule
