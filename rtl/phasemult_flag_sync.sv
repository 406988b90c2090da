// =============================================================================
// phasemult_flag_sync.sv : monitor flag into the reference domain
// =============================================================================

module phasemult_flag_sync
  import phasemult_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // The first stage samples an analog flag with no timing relation to clk.
  // The sync_stages name carries the false-path exception of the flow.
  logic [SYNC_STAGES-1:0] sync_stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_stages <= '0;
    else        sync_stages <= {sync_stages[SYNC_STAGES-2:0], d};
  end

  assign q = sync_stages[SYNC_STAGES-1];

endmodule
