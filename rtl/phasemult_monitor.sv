// =============================================================================
// phasemult_monitor.sv : production-test monitor sequencer
// =============================================================================

module phasemult_monitor
  import phasemult_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       duty_flag,
  input  logic       space_flag,
  output logic       duty_clk,
  output logic       duty_sel,
  output logic [3:0] space_pair,
  output logic       space_sign,
  output logic       busy,
  output logic       done,
  output logic       duty_fail,
  output logic       space_fail
);

  localparam int DUTY_CYCLES  = (DUTY_VOTE_STROBES + 1) * DUTY_STROBE_CYCLES;
  localparam int SPACE_WAIT   = SPACE_SETTLE_CYCLES + SYNC_STAGES;
  localparam int SPACE_CYCLES = SPACE_WAIT + SPACE_VOTE_CYCLES;
  localparam int CHECK_CYCLES = DUTY_CYCLES > SPACE_CYCLES ? DUTY_CYCLES : SPACE_CYCLES;
  localparam int LONGEST      = DUTY_SETTLE_CYCLES > CHECK_CYCLES ? DUTY_SETTLE_CYCLES
                                                                  : CHECK_CYCLES;
  localparam int TIMER_BITS   = $clog2(LONGEST);
  localparam int MOST_VOTES   = DUTY_VOTE_STROBES > SPACE_VOTE_CYCLES ? DUTY_VOTE_STROBES
                                                                      : SPACE_VOTE_CYCLES;
  localparam int VOTE_BITS    = $clog2(MOST_VOTES + 1);

  logic [1:0]            phase, phase_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [VOTE_BITS-1:0]  votes, votes_next, votes_total;
  logic                  duty_sel_next, space_sign_next, duty_clk_next;
  logic [3:0]            space_pair_next;
  logic                  duty_synced, space_synced;
  logic [TIMER_BITS-1:0] step, step_next;
  logic                  counting, deciding, failed;

  // ---------------------------------------------------------------------------
  // Flag synchronisers
  // ---------------------------------------------------------------------------
  // space_flag moves on a phase edge and duty_flag after the comparator has
  // resolved, which near its trip can take longer than a cycle. Both pass
  // SYNC_STAGES flip-flops before they are counted.

  phasemult_flag_sync duty_flag_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (duty_flag),
    .q     (duty_synced)
  );

  phasemult_flag_sync space_flag_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (space_flag),
    .q     (space_synced)
  );

  // ---------------------------------------------------------------------------
  // Votes
  // ---------------------------------------------------------------------------
  // A strobe period starts low, so a new duty_sel is in place a cycle before
  // the rising edge. The strobe is high from step 1 for half the period. Its
  // flag is counted on the last step, which sees what the first synchroniser
  // stage took DUTY_STROBE_CYCLES - SYNC_STAGES - 1 cycles after the rising
  // edge. The first strobe after a change of duty_sel is not counted.
  // Spacing votes start SPACE_WAIT cycles after a new pair or sign, so the
  // first one counted was taken SPACE_SETTLE_CYCLES + 1 cycles after it.

  assign step      = TIMER_BITS'(timer % DUTY_STROBE_CYCLES);
  assign step_next = TIMER_BITS'(timer_next % DUTY_STROBE_CYCLES);

  always_comb begin
    counting = 1'b0;
    deciding = 1'b0;
    failed   = 1'b0;
    case (phase)
      MON_DUTY: begin
        counting    = step == TIMER_BITS'(DUTY_STROBE_CYCLES - 1) &&
                      timer >= TIMER_BITS'(DUTY_STROBE_CYCLES);
        votes_total = votes + VOTE_BITS'(counting && duty_synced);
        deciding    = timer == TIMER_BITS'(DUTY_CYCLES - 1);
        failed      = votes_total > VOTE_BITS'(DUTY_VOTE_STROBES / 2);
      end
      MON_SPACE: begin
        counting    = timer >= TIMER_BITS'(SPACE_WAIT);
        votes_total = votes + VOTE_BITS'(counting && space_synced);
        deciding    = timer == TIMER_BITS'(SPACE_CYCLES - 1);
        failed      = votes_total > VOTE_BITS'(SPACE_VOTE_CYCLES / 2);
      end
      default: votes_total = votes;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    phase_next      = phase;
    timer_next      = timer + 1'b1;
    votes_next      = votes_total;
    duty_sel_next   = duty_sel;
    space_pair_next = space_pair;
    space_sign_next = space_sign;
    done            = 1'b0;
    duty_fail       = 1'b0;
    space_fail      = 1'b0;

    case (phase)
      MON_IDLE: begin
        timer_next = '0;
      end

      MON_SETTLE: begin
        if (timer == TIMER_BITS'(DUTY_SETTLE_CYCLES - 1)) begin
          timer_next = '0;
          phase_next = MON_DUTY;
        end
      end

      // Low-duty check, then high-duty check
      MON_DUTY: begin
        if (deciding) begin
          timer_next = '0;
          votes_next = '0;
          duty_fail  = failed;
          if (!duty_sel) begin
            duty_sel_next = 1'b1;
          end else begin
            space_pair_next = '0;
            space_sign_next = 1'b0;
            phase_next      = MON_SPACE;
          end
        end
      end

      // Pairs 0 to 11, too long then too short
      MON_SPACE: begin
        if (deciding) begin
          timer_next = '0;
          votes_next = '0;
          space_fail = failed;
          if (!space_sign) begin
            space_sign_next = 1'b1;
          end else if (space_pair == 4'(SPACE_PAIRS - 1)) begin
            done       = 1'b1;
            phase_next = MON_IDLE;
          end else begin
            space_pair_next = space_pair + 1'b1;
            space_sign_next = 1'b0;
          end
        end
      end

      default: begin
        timer_next = '0;
        phase_next = MON_IDLE;
      end
    endcase

    // A start during a run begins again
    if (start) begin
      phase_next      = MON_SETTLE;
      timer_next      = '0;
      votes_next      = '0;
      duty_sel_next   = 1'b0;
      space_pair_next = '0;
      space_sign_next = 1'b0;
    end

    duty_clk_next = phase_next == MON_DUTY && step_next >= TIMER_BITS'(1) &&
                    step_next <= TIMER_BITS'(DUTY_STROBE_CYCLES / 2);
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  // Every output to the monitor cells is a flip-flop, and the strobe stays low
  // outside the duty check.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= MON_IDLE;
      timer      <= '0;
      votes      <= '0;
      duty_clk   <= 1'b0;
      duty_sel   <= 1'b0;
      space_pair <= '0;
      space_sign <= 1'b0;
    end else begin
      phase      <= phase_next;
      timer      <= timer_next;
      votes      <= votes_next;
      duty_clk   <= duty_clk_next;
      duty_sel   <= duty_sel_next;
      space_pair <= space_pair_next;
      space_sign <= space_sign_next;
    end
  end

  assign busy = phase != MON_IDLE;

endmodule
