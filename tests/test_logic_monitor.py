# ==============================================================================
# test_logic_monitor.py : monitor cell model and register decoding
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import monitor_checks as checks  # noqa: E402

SMALL = {"DUTY_SETTLE_CYCLES": 10, "DUTY_STROBE_CYCLES": 4, "DUTY_VOTE_STROBES": 2,
         "SPACE_SETTLE_CYCLES": 3, "SPACE_VOTE_CYCLES": 4, "SPACE_PAIRS": 2, "SYNC_STAGES": 2}


# ------------------------------------------------------------------------------
# Constants and run length
# ------------------------------------------------------------------------------

def test_constants_come_from_the_package():
    text = (ROOT / "rtl" / "phasemult_pkg.sv").read_text()
    constants = checks.read_constants(text)
    assert constants["SPACE_VOTE_CYCLES"] == 16 and constants["SPACE_PAIRS"] == 12
    with pytest.raises(ValueError, match="SPACE_PAIRS"):
        checks.read_constants(text.replace("SPACE_PAIRS", "SPACE_PAIR_COUNT"))


def test_run_length_adds_settle_duty_and_space_checks():
    assert checks.space_check_cycles(SMALL) == 9
    assert checks.duty_check_cycles(SMALL) == 12
    assert checks.monitor_cycles(SMALL) == 10 + 2 * 12 + 4 * 9


# ------------------------------------------------------------------------------
# Register decoding
# ------------------------------------------------------------------------------

def test_results_name_each_bit():
    found = checks.decode_results(0b11101, 0b1000_0001, 0b1000)
    assert found == {"done": True, "busy": False, "duty_low": True, "duty_high": True,
                     "pairs": {0, 7, 11}}
    assert checks.decode_results(0b00010, 0, 0)["busy"]
    assert checks.decode_results(0b10100, 0, 0)["duty_low"]
    assert not checks.decode_results(0b11000, 0, 0)["duty_low"]


def test_results_refuse_reserved_bits_and_a_wrong_summary():
    with pytest.raises(ValueError, match="reserved"):
        checks.decode_results(0b1_0000, 0, 0b1_0000)
    with pytest.raises(ValueError, match="reserved"):
        checks.decode_results(0b10_0001, 0, 0)
    with pytest.raises(ValueError, match="summary"):
        checks.decode_results(0b00001, 0b10, 0)
    with pytest.raises(ValueError, match="summary"):
        checks.decode_results(0b10001, 0, 0)
    with pytest.raises(ValueError, match="byte"):
        checks.decode_results(256, 0, 0)
    with pytest.raises(ValueError, match="byte"):
        checks.decode_results(None, 0, 0)


# ------------------------------------------------------------------------------
# Majority and cell model
# ------------------------------------------------------------------------------

def test_majority_needs_more_than_half():
    assert checks.majority([1, 0], 16) is False
    assert checks.majority([1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0], 16) is True
    assert checks.majority([1, 0, 1, 1, 0, 1, 0, 1], 8) is True
    assert checks.majority([0], 8) is False and checks.majority([1], 8) is True


def test_majority_refuses_patterns_that_hang_on_alignment():
    with pytest.raises(ValueError, match="alignments"):
        checks.majority([1, 1, 0], 2)
    for pattern in ([], [2], [1, -1]):
        with pytest.raises(ValueError):
            checks.majority(pattern, 4)


def test_duty_cell_is_wrong_for_one_strobe_after_a_change_of_sel():
    cells = checks.MonitorCells(SMALL, duty={0: [1], 1: [0, 1]})
    assert [cells.strobe(0) for _ in range(3)] == [0, 1, 1]
    assert [cells.strobe(1) for _ in range(3)] == [1, 0, 1]
    assert cells.strobe(0) == 0


def test_spacing_cell_is_wrong_until_it_settles():
    cells = checks.MonitorCells(SMALL, space={(1, 1): [1]})
    assert [cells.phase_edge(1, 1) for _ in range(5)] == [0, 0, 0, 1, 1]
    assert [cells.phase_edge(0, 1) for _ in range(5)] == [1, 1, 1, 0, 0]
    assert cells.phase_edge(1, 1) == 0


def test_cell_model_expects_the_pairs_of_either_sign():
    cells = checks.MonitorCells(SMALL, duty={1: [1]}, space={(0, 1): [1], (1, 0): [0]})
    assert cells.expected() == {"duty_low": False, "duty_high": True, "pairs": {0}}
    with pytest.raises(ValueError):
        checks.MonitorCells(SMALL, space={(2, 0): [1]})
    with pytest.raises(ValueError):
        checks.MonitorCells(SMALL, duty={2: [1]})


# ------------------------------------------------------------------------------
# Output schedule
# ------------------------------------------------------------------------------

def test_strobe_edges_keep_the_sel_of_each_rise():
    clocks = [0, 1, 1, 0, 0, 1, 0, 0, 0, 1]
    sels = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    assert checks.strobe_edges(clocks, sels) == [(1, 0), (5, 1), (9, 1)]


def test_strobe_edges_refuse_sel_moving_with_the_strobe():
    with pytest.raises(ValueError, match="cycle 2"):
        checks.strobe_edges([0, 1, 1, 0], [0, 0, 1, 1])
    with pytest.raises(ValueError, match="cycle 1"):
        checks.strobe_edges([0, 1, 0], [0, 1, 1])
    with pytest.raises(ValueError, match="cycle 3"):
        checks.strobe_edges([0, 1, 1, 0], [0, 0, 0, 1])
    with pytest.raises(ValueError, match="length"):
        checks.strobe_edges([0, 1], [0])


def test_segments_give_start_and_length():
    assert checks.segments([0, 0, 0, 1, 1], [0, 1, 1, 0, 0]) == [
        (0, 0, 0, 1), (0, 1, 1, 2), (1, 0, 3, 2)]
    with pytest.raises(ValueError):
        checks.segments([], [])
    with pytest.raises(ValueError):
        checks.segments([0, 1], [0])
