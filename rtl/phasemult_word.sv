// =============================================================================
// phasemult_word.sv : line length classes from the sampler word
// =============================================================================

module phasemult_word (
  input  logic [13:1] q,
  output logic        short_line,
  output logic        two_runs,
  output logic        long_line,
  output logic        in_window
);

  logic [12:1] starts;

  // Short: q[12:1] all zeros or one run of ones ending at tap 12, which is a
  // word where every one has a one above it.
  assign short_line = ~|(q[11:1] & ~q[12:2]);

  // Runs of ones in q[12:1]: clearing the lowest start leaves any other
  assign starts   = q[12:1] & ~{q[11:1], 1'b0};
  assign two_runs = |(starts & (starts - 1'b1));

  // Longer than 12T/11: q11 low while the word is not short. Between T and
  // 12T/11 q11 is high, and below T the word is always short, so neither
  // fires on the way up to lock.
  assign long_line = !q[11] && !short_line;

  // Lock window 12T/13 < T_line < 12T/11
  assign in_window = q[11] && !q[13];

endmodule
