// =============================================================================
// phasemult_pkg.sv : logic timing constants and sequencer codes
// =============================================================================

package phasemult_pkg;

  // ---------------------------------------------------------------------------
  // Timing constants (reference cycles)
  // ---------------------------------------------------------------------------
  // One constant a line: the phase-domain model reads them with a pattern.

  localparam int BIAS_SETTLE_CYCLES = 64;
  localparam int PROBE_SETTLE_CYCLES = 32;
  localparam int PROBE_VOTE_CYCLES = 16;
  localparam int LOCK_CYCLES = 64;
  localparam int UNLOCK_CYCLES = 4;
  localparam int LOCK_TIMEOUT_CYCLES = 1024;
  localparam int RELOCK_ATTEMPTS = 4;
  localparam int TEST_BIAS_SETTLE_CYCLES = 4;
  localparam int TEST_LOCK_CYCLES = 8;
  localparam int TEST_PRESET_CYCLES = 4;
  localparam int SYNC_STAGES = 2;

  // ---------------------------------------------------------------------------
  // Monitor timing (reference cycles)
  // ---------------------------------------------------------------------------
  // The duty detector's averages have a time constant of up to 146 ns (ss),
  // so the first strobe waits DUTY_SETTLE_CYCLES, about ten time constants
  // at 667 MHz, after a start. A strobe
  // period must be at least SYNC_STAGES + 2 cycles, because its flag is
  // counted on its last cycle through the synchroniser and must have been
  // taken at least one cycle after the rising edge.

  localparam int DUTY_SETTLE_CYCLES = 1024;
  localparam int DUTY_STROBE_CYCLES = 4;
  localparam int DUTY_VOTE_STROBES = 8;
  localparam int SPACE_SETTLE_CYCLES = 8;
  localparam int SPACE_VOTE_CYCLES = 16;
  localparam int SPACE_PAIRS = 12;

  // ---------------------------------------------------------------------------
  // Sequencer states (STATUS bits 7:5)
  // ---------------------------------------------------------------------------

  localparam logic [2:0] STATE_RESET   = 3'd0;
  localparam logic [2:0] STATE_BIAS    = 3'd1;
  localparam logic [2:0] STATE_SEARCH  = 3'd2;
  localparam logic [2:0] STATE_PRESET  = 3'd3;
  localparam logic [2:0] STATE_LOCKING = 3'd4;
  localparam logic [2:0] STATE_LOCKED  = 3'd5;
  localparam logic [2:0] STATE_FAIL    = 3'd6;

  // ---------------------------------------------------------------------------
  // Monitor phases
  // ---------------------------------------------------------------------------

  localparam logic [1:0] MON_IDLE   = 2'd0;
  localparam logic [1:0] MON_SETTLE = 2'd1;
  localparam logic [1:0] MON_DUTY   = 2'd2;
  localparam logic [1:0] MON_SPACE  = 2'd3;

  // ---------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------

  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_TEST      = 3'd1;
  localparam logic [2:0] ADDR_STATUS    = 3'd2;
  localparam logic [2:0] ADDR_LOSS      = 3'd3;
  localparam logic [2:0] ADDR_MONCTRL   = 3'd4;
  localparam logic [2:0] ADDR_MONSTATUS = 3'd5;
  localparam logic [2:0] ADDR_MONPAIRLO = 3'd6;
  localparam logic [2:0] ADDR_MONPAIRHI = 3'd7;

endpackage
