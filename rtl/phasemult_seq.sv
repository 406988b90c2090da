// =============================================================================
// phasemult_seq.sv : start-up sequencer, band search and lock detection
// =============================================================================

module phasemult_seq
  import phasemult_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       short_counts,
  input  logic       override_en,
  input  logic [2:0] override_band,
  input  logic       short_line,
  input  logic       two_runs,
  input  logic       long_line,
  input  logic       in_window,
  output logic [2:0] state,
  output logic [2:0] band,
  output logic       bias_en,
  output logic       preset,
  output logic       pfd_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       lost
);

  localparam int TIMER_BITS   = $clog2(LOCK_TIMEOUT_CYCLES + 1);
  localparam int RUN_BITS     = $clog2(LOCK_CYCLES + 1);
  localparam int FALSE_BITS   = $clog2(UNLOCK_CYCLES + 1);
  localparam int VOTE_BITS    = $clog2(PROBE_VOTE_CYCLES + 1);
  localparam int ATTEMPT_BITS = $clog2(RELOCK_ATTEMPTS + 1);
  localparam int PROBE_CYCLES = PROBE_SETTLE_CYCLES + PROBE_VOTE_CYCLES;

  // ---------------------------------------------------------------------------
  // State and counters
  // ---------------------------------------------------------------------------

  logic [2:0]              state_next;
  logic [2:0]              band_next;
  logic [TIMER_BITS-1:0]   timer, timer_next;
  logic [RUN_BITS-1:0]     run, run_next;
  logic [FALSE_BITS-1:0]   false_run, false_run_next;
  logic [VOTE_BITS-1:0]    votes, votes_next;
  logic [ATTEMPT_BITS-1:0] failures, failures_next;
  logic                    lost_next;

  logic [TIMER_BITS-1:0] bias_cycles;
  logic [RUN_BITS-1:0]   lock_cycles;
  logic [TIMER_BITS-1:0] preset_cycles;
  logic                  voting;
  logic [VOTE_BITS-1:0]  votes_total;
  logic                  probe_short;
  logic                  false_lock;

  assign bias_cycles = short_counts ? TIMER_BITS'(TEST_BIAS_SETTLE_CYCLES)
                                    : TIMER_BITS'(BIAS_SETTLE_CYCLES);
  assign lock_cycles = short_counts ? RUN_BITS'(TEST_LOCK_CYCLES)
                                    : RUN_BITS'(LOCK_CYCLES);
  assign preset_cycles = short_counts ? TIMER_BITS'(TEST_PRESET_CYCLES)
                                      : TIMER_BITS'(PROBE_SETTLE_CYCLES);

  assign voting      = timer >= TIMER_BITS'(PROBE_SETTLE_CYCLES);
  assign votes_total = votes + VOTE_BITS'(voting && short_line);
  assign probe_short = votes_total > VOTE_BITS'(PROBE_VOTE_CYCLES / 2);
  assign false_lock  = two_runs || long_line;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    state_next     = state;
    band_next      = band;
    timer_next     = timer + 1'b1;
    run_next       = '0;
    false_run_next = '0;
    votes_next     = votes;
    failures_next  = failures;
    lost_next      = 1'b0;

    case (state)
      STATE_RESET: begin
        timer_next = '0;
        state_next = STATE_BIAS;
      end

      STATE_BIAS: begin
        if (timer >= bias_cycles - 1'b1) begin
          timer_next = '0;
          votes_next = '0;
          if (override_en) begin
            band_next  = override_band;
            state_next = STATE_PRESET;
          end else begin
            band_next  = 3'd0;
            state_next = STATE_SEARCH;
          end
        end
      end

      // Upward search: keep the band below the first one that reads long
      STATE_SEARCH: begin
        if (voting) votes_next = votes_total;
        if (timer == TIMER_BITS'(PROBE_CYCLES - 1)) begin
          timer_next = '0;
          votes_next = '0;
          if (!probe_short) begin
            if (band == 3'd0) begin
              state_next = STATE_FAIL;
            end else begin
              band_next  = band - 1'b1;
              state_next = STATE_PRESET;
            end
          end else if (band == 3'd7) begin
            state_next = STATE_PRESET;
          end else begin
            band_next = band + 1'b1;
          end
        end
      end

      // Settle the kept band at vhi before the PFD is released
      STATE_PRESET: begin
        if (timer >= preset_cycles - 1'b1) begin
          timer_next = '0;
          state_next = STATE_LOCKING;
        end
      end

      STATE_LOCKING: begin
        run_next       = in_window  ? run + 1'b1       : '0;
        false_run_next = false_lock ? false_run + 1'b1 : '0;
        if (in_window && run >= lock_cycles - 1'b1) begin
          timer_next    = '0;
          run_next      = '0;
          failures_next = '0;
          state_next    = STATE_LOCKED;
        end else if ((false_lock && false_run == FALSE_BITS'(UNLOCK_CYCLES - 1)) ||
                     timer == TIMER_BITS'(LOCK_TIMEOUT_CYCLES - 1)) begin
          timer_next = '0;
          run_next   = '0;
          votes_next = '0;
          if (failures == ATTEMPT_BITS'(RELOCK_ATTEMPTS - 1)) begin
            state_next = STATE_FAIL;
          end else begin
            failures_next = failures + 1'b1;
            band_next     = override_en ? override_band : 3'd0;
            state_next    = override_en ? STATE_PRESET  : STATE_SEARCH;
          end
        end
      end

      STATE_LOCKED: begin
        timer_next = '0;
        run_next   = in_window ? '0 : run + 1'b1;
        if (!in_window && run == RUN_BITS'(UNLOCK_CYCLES - 1)) begin
          run_next   = '0;
          votes_next = '0;
          lost_next  = 1'b1;
          band_next  = override_en ? override_band : 3'd0;
          state_next = override_en ? STATE_PRESET  : STATE_SEARCH;
        end
      end

      // Held, band and preset too, until reset, a restart or enable low
      STATE_FAIL: begin
        timer_next = '0;
      end

      default: begin
        timer_next = '0;
        state_next = STATE_RESET;
      end
    endcase

    // Clearing CTRL.enable parks the sequencer. A new band override or count
    // setting starts the sequence again, so the order of writes is free.
    if (!enable || restart) begin
      state_next    = STATE_RESET;
      band_next     = 3'd0;
      timer_next    = '0;
      votes_next    = '0;
      failures_next = '0;
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  // Outputs are decoded from the next state and registered, so the analog
  // controls never see a decode glitch. The reset clears bias_en along with
  // the rest, so a lost reference turns the bias down without a clock edge,
  // and the first edge after the release turns it on as STATE_BIAS starts.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= STATE_RESET;
      band      <= 3'd0;
      timer     <= '0;
      run       <= '0;
      false_run <= '0;
      votes     <= '0;
      failures  <= '0;
      lost      <= 1'b0;
      bias_en   <= 1'b0;
      preset    <= 1'b1;
      pfd_en    <= 1'b0;
      locked    <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      state     <= state_next;
      band      <= band_next;
      timer     <= timer_next;
      run       <= run_next;
      false_run <= false_run_next;
      votes     <= votes_next;
      failures  <= failures_next;
      lost      <= lost_next;
      bias_en   <= enable;
      preset    <= state_next != STATE_LOCKING && state_next != STATE_LOCKED;
      pfd_en    <= state_next == STATE_LOCKING || state_next == STATE_LOCKED;
      locked    <= state_next == STATE_LOCKED;
      cal_fail  <= state_next == STATE_FAIL;
    end
  end

endmodule
