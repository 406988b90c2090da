# ==============================================================================
# test_logic_word.py : sampler word classes of the RTL in Icarus
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH = """
module word_tb;
  logic [13:1] q;
  logic short_line, two_runs, long_line, in_window;
  logic [12:0] words [LINES];
  phasemult_word classes (.*);
  initial begin
    $readmemh("words.hex", words);
    for (int i = 0; i < LINES; i++) begin
      q = words[i];
      #1 $display("%b%b%b%b", short_line, two_runs, long_line, in_window);
    end
    $finish;
  end
endmodule
"""


def sampler_word(line, period, duty):
    """q[k] = 1 when ((-k d) mod T) < D T, q1 in bit 0."""
    d = line / 12
    return sum(1 << (k - 1) for k in range(1, 14) if np.mod(-k * d, period) < duty * period)


def classes(tmp_path, words):
    (tmp_path / "words.hex").write_text("".join(f"{w:04x}\n" for w in words))
    (tmp_path / "word_tb.sv").write_text(BENCH.replace("LINES", str(len(words))))
    subprocess.run(["iverilog", "-g2012", "-o", "word.vvp", str(ROOT / "rtl" / "phasemult_word.sv"),
                    "word_tb.sv"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "word.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True).stdout
    rows = [line for line in out.splitlines() if len(line) == 4 and set(line) <= set("01")]
    assert len(rows) == len(words)
    return [tuple(c == "1" for c in row) for row in rows]


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_word_classes_follow_the_line_length(tmp_path, duty):
    lines = np.concatenate([np.linspace(0.1, 0.999, 120), np.linspace(1.001, 3.6, 400)])
    words = [sampler_word(line, 1.0, duty) for line in lines]
    for line, (short, two_runs, long_line, window) in zip(lines, classes(tmp_path, words)):
        locked_word = window and not (two_runs or long_line)
        assert short == (line < 1), f"short at {line:.3f} T, duty {duty}"
        assert locked_word == (12 / 13 < line < 12 / 11), f"window at {line:.3f} T, duty {duty}"
        if line > 12 / 11:
            assert two_runs or long_line, f"no re-preset at {line:.3f} T, duty {duty}"


def test_known_words(tmp_path):
    locked = 0b0_1111_1100_0000
    stuck = 0b1_1111_1100_0000
    twice = 0b0_1110_0011_1000
    slow = 0b0_0011_1110_0000
    rows = classes(tmp_path, [0, locked, stuck, twice, slow])
    assert rows[0] == (True, False, False, False)
    assert rows[1] == (True, False, False, True)
    assert rows[2] == (True, False, False, False)
    assert rows[3] == (False, True, False, True)
    assert rows[4] == (False, False, True, False)
