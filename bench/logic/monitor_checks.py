# ==============================================================================
# monitor_checks.py : monitor cell model and register decoding
# ==============================================================================
import re

CONSTANTS = ("DUTY_SETTLE_CYCLES", "DUTY_STROBE_CYCLES", "DUTY_VOTE_STROBES",
             "SPACE_SETTLE_CYCLES", "SPACE_VOTE_CYCLES", "SPACE_PAIRS", "SYNC_STAGES")

ADDR_MONCTRL, ADDR_MONSTATUS, ADDR_MONPAIRLO, ADDR_MONPAIRHI = range(4, 8)
MONCTRL_START = 0x01


# ------------------------------------------------------------------------------
# Logic constants
# ------------------------------------------------------------------------------

def read_constants(text):
    """Monitor timing constants of the logic package, every one of them required."""
    found = dict((name, int(value)) for name, value in
                 re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    missing = [name for name in CONSTANTS if name not in found]
    if missing:
        raise ValueError(f"constants missing from the package: {', '.join(missing)}")
    return {name: found[name] for name in CONSTANTS}


def space_check_cycles(c):
    """Cycles that one pair and sign are held: settle, synchroniser and votes."""
    return c["SPACE_SETTLE_CYCLES"] + c["SYNC_STAGES"] + c["SPACE_VOTE_CYCLES"]


def duty_check_cycles(c):
    """Cycles of one duty check: one uncounted strobe and the voted ones."""
    return (c["DUTY_VOTE_STROBES"] + 1) * c["DUTY_STROBE_CYCLES"]


def monitor_cycles(c):
    """Reference cycles from the start write to done."""
    return (c["DUTY_SETTLE_CYCLES"] + 2 * duty_check_cycles(c)
            + 2 * c["SPACE_PAIRS"] * space_check_cycles(c))


# ------------------------------------------------------------------------------
# Register decoding
# ------------------------------------------------------------------------------

def decode_results(status, pairs_low, pairs_high, pairs=12):
    """MONSTATUS and the two pair registers as named results.

    Reserved bits must read 0, and the summary bit must equal the OR of
    the fail bits.
    """
    for name, word in (("MONSTATUS", status), ("MONPAIRLO", pairs_low),
                       ("MONPAIRHI", pairs_high)):
        if not isinstance(word, int) or not 0 <= word <= 0xff:
            raise ValueError(f"{name} {word!r} is not a byte")
    if status >> 5 or pairs_high >> (pairs - 8):
        raise ValueError(f"reserved bits set: MONSTATUS {status:#04x}, MONPAIRHI {pairs_high:#04x}")
    mask = pairs_low | pairs_high << 8
    results = {"done": bool(status & 1),
               "busy": bool(status >> 1 & 1),
               "duty_low": bool(status >> 2 & 1),
               "duty_high": bool(status >> 3 & 1),
               "pairs": {k for k in range(pairs) if mask >> k & 1}}
    failing = results["duty_low"] or results["duty_high"] or bool(results["pairs"])
    if bool(status >> 4 & 1) != failing:
        raise ValueError(f"MONSTATUS {status:#04x}: summary bit disagrees with the fail bits")
    return results


# ------------------------------------------------------------------------------
# Cell model
# ------------------------------------------------------------------------------

def majority(pattern, votes):
    """Decision of a vote of `votes` consecutive samples of a repeating pattern.

    The pattern must give the same decision at every alignment, so that the
    answer does not hang on the phase at which the logic starts counting.
    """
    levels = [int(level) for level in pattern]
    if not levels or any(level not in (0, 1) for level in levels) or votes < 1:
        raise ValueError(f"pattern {pattern!r} or vote count {votes} is not usable")
    decisions = set()
    for offset in range(len(levels)):
        ones = sum(levels[(offset + k) % len(levels)] for k in range(votes))
        decisions.add(ones > votes // 2)
    if len(decisions) != 1:
        raise ValueError(f"pattern {pattern!r} decides differently at different alignments")
    return decisions.pop()


class MonitorCells:
    """Duty detector and spacing sampler as the logic sees them.

    Each check has a repeating pattern of flag levels, one level a strobe for
    the duty detector and one a cycle for the spacing sampler. Until a cell
    has settled (one strobe after a change of sel, settle cycles after a
    change of pair or sign) it shows the opposite of the decision its pattern
    gives, the worst level it could show.
    """

    def __init__(self, constants, duty=None, space=None):
        self.duty_votes = constants["DUTY_VOTE_STROBES"]
        self.space_votes = constants["SPACE_VOTE_CYCLES"]
        self.space_settle = constants["SPACE_SETTLE_CYCLES"]
        self.pairs = constants["SPACE_PAIRS"]
        self.duty = {0: [0], 1: [0], **(duty or {})}
        self.space = dict(space or {})
        for sel in self.duty:
            if sel not in (0, 1):
                raise ValueError(f"no duty check for sel {sel}")
        for pair, sign in self.space:
            if not 0 <= pair < self.pairs or sign not in (0, 1):
                raise ValueError(f"no spacing check for pair {pair}, sign {sign}")
        self.duty_sel = None
        self.strobes = 0
        self.space_check = None
        self.age = 0
        self.cycles = 0

    def duty_fails(self, sel):
        return majority(self.duty[sel], self.duty_votes)

    def space_fails(self, pair, sign):
        return majority(self.space.get((pair, sign), [0]), self.space_votes)

    def expected(self):
        """Register results of a whole run over these patterns."""
        return {"duty_low": self.duty_fails(0), "duty_high": self.duty_fails(1),
                "pairs": {pair for pair in range(self.pairs)
                          if self.space_fails(pair, 0) or self.space_fails(pair, 1)}}

    def strobe(self, sel):
        """Flag after a rising strobe edge with this sel."""
        settled = sel == self.duty_sel
        self.duty_sel = sel
        pattern = self.duty[sel]
        level = pattern[self.strobes % len(pattern)]
        self.strobes += 1
        return level if settled else int(not self.duty_fails(sel))

    def phase_edge(self, pair, sign):
        """Flag after the phase edge of one cycle with this pair and sign."""
        if (pair, sign) != self.space_check:
            self.space_check, self.age = (pair, sign), 0
        pattern = self.space.get((pair, sign), [0])
        level = pattern[self.cycles % len(pattern)]
        self.cycles += 1
        self.age += 1
        if self.age <= self.space_settle:
            return int(not self.space_fails(pair, sign))
        return level


# ------------------------------------------------------------------------------
# Output schedule
# ------------------------------------------------------------------------------

def strobe_edges(clocks, sels):
    """(cycle, sel) of every rising strobe edge, from one sample a cycle.

    duty_sel may move only between two cycles with the strobe low, so never
    with an edge of the strobe.
    """
    if len(clocks) != len(sels):
        raise ValueError("strobe and sel traces differ in length")
    edges = []
    for cycle in range(1, len(clocks)):
        if sels[cycle] != sels[cycle - 1] and (clocks[cycle] or clocks[cycle - 1]):
            raise ValueError(f"duty_sel moved with the strobe high at cycle {cycle}")
        if clocks[cycle] and not clocks[cycle - 1]:
            edges.append((cycle, sels[cycle]))
    return edges


def segments(pairs, signs):
    """Runs of one pair and sign, as (pair, sign, first cycle, cycles)."""
    if len(pairs) != len(signs) or not pairs:
        raise ValueError("pair and sign traces are empty or differ in length")
    runs = []
    for cycle, check in enumerate(zip(pairs, signs)):
        if runs and tuple(runs[-1][:2]) == check:
            runs[-1][3] += 1
        else:
            runs.append([*check, cycle, 1])
    return [tuple(run) for run in runs]
