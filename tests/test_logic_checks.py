# ==============================================================================
# test_logic_checks.py : band placement and lock judgement of the logic bench
# ==============================================================================
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import loop_checks as checks  # noqa: E402


@dataclasses.dataclass
class Params:
    vlo: float
    vhi: float
    vctrl_grid: np.ndarray
    delay: np.ndarray


def params(fast=None, grid=(0.2, 0.3, 0.4)):
    """Eight bands, 1.5 of their vhi delay at vlo, vhi delays 1 ns apart."""
    fast = np.arange(1, 9) * 1e-9 if fast is None else np.asarray(fast)
    grid = np.asarray(grid, dtype=float)
    shape = np.interp(grid, [0.2, 0.4], [1.5, 1.0])
    return Params(vlo=0.2, vhi=0.4, vctrl_grid=grid, delay=np.outer(fast, shape))


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------

def test_band_delay_interpolates_at_the_window_ends():
    p = params()
    assert checks.fastest(p, 2) == pytest.approx(3e-9)
    assert checks.slowest(p, 2) == pytest.approx(4.5e-9)
    assert checks.band_delay(p, 0, 0.25) == pytest.approx(1.375e-9)


def test_band_delay_accepts_a_falling_grid():
    p = params(grid=(0.4, 0.3, 0.2))
    assert checks.fastest(p, 1) == pytest.approx(2e-9)
    assert checks.slowest(p, 1) == pytest.approx(3e-9)


def test_band_delay_refuses_a_bad_table():
    p = params()
    with pytest.raises(ValueError):
        checks.band_delay(p, 0, 0.5)
    with pytest.raises(ValueError):
        checks.band_delay(dataclasses.replace(p, delay=p.delay[:, :2]), 0, 0.3)
    with pytest.raises(ValueError):
        checks.band_delay(dataclasses.replace(p, delay=p.delay[:7]), 0, 0.3)


def test_expected_band_keeps_the_band_below_the_first_long_one():
    p = params()
    assert checks.expected_band(p, 3.5e-9) == 2
    assert checks.expected_band(p, 3.0e-9) == 1
    assert checks.expected_band(p, 20e-9) == 7
    assert checks.expected_band(p, 0.9e-9) is None


def test_place_bands_sets_each_vhi_delay():
    p = params()
    targets = [0.5, 0.6, 0.85, 1.5, 1.6, 1.7, 1.8, 1.9]
    placed = checks.place_bands(p, 2e-9, targets)
    for band, target in enumerate(targets):
        assert checks.fastest(placed, band) == pytest.approx(target * 2e-9)
        assert checks.slowest(placed, band) == pytest.approx(1.5 * target * 2e-9)
    assert checks.fastest(p, 3) == pytest.approx(4e-9)
    with pytest.raises(ValueError):
        checks.place_bands(p, 2e-9, targets[:7])


# ------------------------------------------------------------------------------
# Lock judgement
# ------------------------------------------------------------------------------

def test_window_is_12_13_to_12_11_of_a_period():
    assert checks.in_window(1.0, 1.0)
    assert checks.in_window(0.924, 1.0)
    assert not checks.in_window(0.922, 1.0)
    assert checks.in_window(1.09, 1.0)
    assert not checks.in_window(1.092, 1.0)
    assert not checks.in_window(2.0, 1.0)


def test_longest_false_lock_counts_locked_cycles_outside():
    locked = [0, 1, 1, 1, 1, 0, 1, 1]
    lines = [0.5, 1.0, 2.0, 2.0, 2.0, 2.0, 0.5, 1.0]
    assert checks.longest_false_lock(locked, lines, 1.0) == 3
    assert checks.longest_false_lock(locked[::-1], lines[::-1], 1.0) == 3
    assert checks.longest_false_lock([1, 1], [1.0, 1.05], 1.0) == 0


def test_longest_false_lock_refuses_bad_traces():
    with pytest.raises(ValueError):
        checks.longest_false_lock([1, 1], [1.0], 1.0)
    with pytest.raises(ValueError):
        checks.longest_false_lock([1], [float("nan")], 1.0)


# ------------------------------------------------------------------------------
# Held FAIL
# ------------------------------------------------------------------------------

def held_fail(cycles=5, band=3):
    """Traces of a FAIL held in one band at vhi = 0.33 V."""
    return {"cal_fail": [1] * cycles, "status": [6 << 5 | band << 2 | 0b10] * cycles,
            "bands": [band] * cycles, "presets": [1] * cycles, "pfd_ens": [0] * cycles,
            "vctrls": [0.33] * cycles}


def fail_break(traces):
    return checks.fail_break(**traces, vhi=0.33)


def test_fail_held_in_every_respect_passes():
    assert fail_break(held_fail()) is None
    assert fail_break(held_fail(band=0)) is None


@pytest.mark.parametrize("name, value, reason", [
    ("cal_fail", 0, "cal_fail low"),
    ("status", 6 << 5 | 3 << 2, "without cal_fail"),
    ("status", 6 << 5 | 3 << 2 | 0b11, "shows lock"),
    ("status", 0 << 5 | 3 << 2 | 0b10, "in state 0"),
    ("status", 6 << 5 | 4 << 2 | 0b10, "band moved"),
    ("bands", 4, "band moved from 3 to 4"),
    ("presets", 0, "preset 0"),
    ("pfd_ens", 1, "pfd_en 1"),
    ("vctrls", 0.30, "off vhi"),
])
def test_fail_break_names_the_first_cycle_and_reason(name, value, reason):
    traces = held_fail()
    traces[name][3] = value
    cycle, text = fail_break(traces)
    assert cycle == 3 and reason in text


def test_fail_break_takes_the_band_at_entry():
    traces = held_fail(band=2)
    traces["bands"][0] = 5
    traces["status"][0] = 6 << 5 | 5 << 2 | 0b10
    assert fail_break(traces) == (1, "band moved from 5 to 2, STATUS 0xca")


def test_fail_break_refuses_bad_traces():
    traces = held_fail()
    traces["presets"] = traces["presets"][:4]
    with pytest.raises(ValueError):
        fail_break(traces)
    with pytest.raises(ValueError):
        fail_break(held_fail(cycles=0))
    traces = held_fail()
    traces["vctrls"][2] = float("nan")
    with pytest.raises(ValueError):
        fail_break(traces)


# ------------------------------------------------------------------------------
# Sampler word
# ------------------------------------------------------------------------------

def test_word_value_puts_q1_in_bit_0():
    assert checks.word_value([1] + [0] * 12) == 1
    assert checks.word_value([0] * 12 + [1]) == 1 << 12
    assert checks.word_value(np.array([0, 1] + [0] * 11)) == 2
    assert checks.word_value(0x1fc0) == 0x1fc0


def test_word_value_refuses_a_garbled_word():
    with pytest.raises(ValueError):
        checks.word_value([1] * 12)
    with pytest.raises(ValueError):
        checks.word_value([2] + [0] * 12)
    with pytest.raises(ValueError):
        checks.word_value(1 << 13)


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

def test_constants_of_the_package():
    constants = checks.read_constants((ROOT / "rtl" / "phasemult_pkg.sv").read_text())
    assert constants["LOCK_CYCLES"] == 64
    assert constants["LOCK_TIMEOUT_CYCLES"] == 1024
    assert checks.give_up_cycles(constants) == 64 + 4 * (8 * 48 + 32 + 1024) + 100
    assert checks.lock_latency(constants) == 4 + 2 + 2


def test_constants_missing_fail():
    with pytest.raises(ValueError):
        checks.read_constants("localparam int LOCK_CYCLES = 64;")
    with pytest.raises(ValueError):
        checks.read_constants("")
