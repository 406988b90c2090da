# ==============================================================================
# sampler.py : tap sampler word and its line-length classes
# ==============================================================================
import numpy as np

TAPS = 13


def sampler_word(line_delay, period, duty=0.5):
    """Taps 1 to 13 sampled on the rising edge of tap 0; bit 0 is q1.

    Tap k is tap 0 delayed by k d with d = T_line / 12, so q[k] is 1 exactly
    when ((-k d) mod T) < D T.
    """
    if not (line_delay > 0 and period > 0 and 0 < duty < 1):
        raise ValueError(f"no word for delay {line_delay}, period {period}, duty {duty}")
    stage = line_delay / 12
    word = 0
    for k in range(1, TAPS + 1):
        if np.mod(-k * stage, period) < duty * period:
            word |= 1 << (k - 1)
    return word


def bit(word, k):
    return (word >> (k - 1)) & 1


def runs(word):
    """Runs of ones in q[12:1] as (first tap, last tap)."""
    out = []
    start = None
    for k in range(1, 13):
        if bit(word, k) and start is None:
            start = k
        if not bit(word, k) and start is not None:
            out.append((start, k - 1))
            start = None
    if start is not None:
        out.append((start, 12))
    return out


# ------------------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------------------

def reads_short(word):
    """q[12:1] all zeros or a single run of ones that ends at tap 12."""
    found = runs(word)
    return not found or (len(found) == 1 and found[0][1] == 12)


def two_runs(word):
    return len(runs(word)) > 1


def reads_long(word):
    """Longer than 12T/11: q11 low and the word not short."""
    return not bit(word, 11) and not reads_short(word)


def in_window(word):
    """Lock window 12T/13 < T_line < 12T/11."""
    return bool(bit(word, 11)) and not bit(word, 13)
