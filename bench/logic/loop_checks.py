# ==============================================================================
# loop_checks.py : band placement and lock judgement for the logic bench
# ==============================================================================
import dataclasses
import re

import numpy as np

BANDS = 8
STATE_FAIL = 6


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------

def band_delay(params, band, vctrl):
    """Line delay of one band at one control voltage, from the model's table."""
    grid = np.asarray(params.vctrl_grid, dtype=float)
    table = np.asarray(params.delay, dtype=float)
    if table.ndim != 2 or table.shape[0] != BANDS or table.shape[1] != grid.size:
        raise ValueError(f"delay table of shape {table.shape} does not match {grid.size} grid points")
    if not grid.min() <= vctrl <= grid.max():
        raise ValueError(f"vctrl {vctrl} V outside the grid {grid.min()} to {grid.max()} V")
    order = np.argsort(grid)
    return float(np.interp(vctrl, grid[order], table[band][order]))


def fastest(params, band):
    return band_delay(params, band, params.vhi)


def slowest(params, band):
    return band_delay(params, band, params.vlo)


def expected_band(params, period):
    """Band kept by an upward search at vhi, or None where band 0 reads long."""
    for band in range(BANDS):
        if fastest(params, band) >= period:
            return None if band == 0 else band - 1
    return BANDS - 1


def place_bands(params, period, targets):
    """Copy of the parameters with each band scaled to put its vhi delay at
    targets[band] periods."""
    if len(targets) != BANDS:
        raise ValueError(f"{len(targets)} targets for {BANDS} bands")
    table = np.array(params.delay, dtype=float)
    for band, target in enumerate(targets):
        table[band] *= target * period / fastest(params, band)
    return dataclasses.replace(params, delay=table)


# ------------------------------------------------------------------------------
# Lock judgement
# ------------------------------------------------------------------------------

def in_window(line, period):
    """Line inside the lock window 12T/13 to 12T/11."""
    return 12 * period / 13 < line < 12 * period / 11


def longest_false_lock(locked, lines, period):
    """Longest run of cycles with lock asserted and the line outside the window."""
    if len(locked) != len(lines):
        raise ValueError("lock flags and line delays differ in length")
    longest = run = 0
    for flag, line in zip(locked, lines):
        if not np.isfinite(line):
            raise ValueError("line delay is not a number")
        run = run + 1 if flag and not in_window(line, period) else 0
        longest = max(longest, run)
    return longest


def fail_break(cal_fail, status, bands, presets, pfd_ens, vctrls, vhi):
    """First cycle and reason at which a held FAIL lets go, or None.

    Every list holds one sample a cycle from the first cycle with cal_fail
    high. STATUS must show cal_fail, no lock, the FAIL state and the band
    that FAIL was entered with, and the model's vctrl must stay at vhi.
    """
    traces = (cal_fail, status, bands, presets, pfd_ens, vctrls)
    if len({len(trace) for trace in traces}) != 1 or not cal_fail:
        raise ValueError("FAIL traces are empty or differ in length")
    band = bands[0]
    for cycle, (flag, word, now, preset, pfd_en, vctrl) in enumerate(zip(*traces)):
        if not np.isfinite(vctrl):
            raise ValueError("vctrl is not a number")
        if not flag:
            return cycle, "cal_fail low"
        if not word >> 1 & 1:
            return cycle, f"STATUS {word:#04x} without cal_fail"
        if word & 1:
            return cycle, f"STATUS {word:#04x} shows lock"
        if word >> 5 != STATE_FAIL:
            return cycle, f"STATUS {word:#04x} in state {word >> 5}"
        if now != band or (word >> 2) & 7 != band:
            return cycle, f"band moved from {band} to {now}, STATUS {word:#04x}"
        if not preset or pfd_en:
            return cycle, f"preset {preset} and pfd_en {pfd_en}"
        if abs(vctrl - vhi) > 1e-9:
            return cycle, f"vctrl {vctrl:.4f} V off vhi {vhi:.4f} V"
    return None


def word_value(q):
    """Sampler word as an integer with q1 in bit 0."""
    if isinstance(q, (int, np.integer)):
        value = int(q)
    else:
        bits = [int(b) for b in q]
        if len(bits) != 13 or any(b not in (0, 1) for b in bits):
            raise ValueError(f"sampler word {q!r} is not 13 bits")
        value = sum(b << k for k, b in enumerate(bits))
    if not 0 <= value < 1 << 13:
        raise ValueError(f"sampler word {value} is out of range")
    return value


# ------------------------------------------------------------------------------
# Logic constants
# ------------------------------------------------------------------------------

CONSTANTS = ("BIAS_SETTLE_CYCLES", "PROBE_SETTLE_CYCLES", "PROBE_VOTE_CYCLES",
             "LOCK_CYCLES", "UNLOCK_CYCLES", "LOCK_TIMEOUT_CYCLES", "RELOCK_ATTEMPTS",
             "TEST_BIAS_SETTLE_CYCLES", "TEST_LOCK_CYCLES", "SYNC_STAGES")


def read_constants(text):
    """Timing constants of the logic package, every one of them required."""
    found = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text):
        found[name] = int(value)
    missing = [name for name in CONSTANTS if name not in found]
    if missing:
        raise ValueError(f"constants missing from the package: {', '.join(missing)}")
    return {name: found[name] for name in CONSTANTS}


def give_up_cycles(constants, margin=100):
    """Reference cycles from reset to cal_fail when every attempt times out."""
    c = constants
    search = BANDS * (c["PROBE_SETTLE_CYCLES"] + c["PROBE_VOTE_CYCLES"])
    attempt = search + c["PROBE_SETTLE_CYCLES"] + c["LOCK_TIMEOUT_CYCLES"]
    return c["BIAS_SETTLE_CYCLES"] + c["RELOCK_ATTEMPTS"] * attempt + margin


def lock_latency(constants):
    """Cycles that lock may stay asserted after the line leaves the window."""
    return constants["UNLOCK_CYCLES"] + constants["SYNC_STAGES"] + 2
