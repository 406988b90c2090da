# ==============================================================================
# test_recovery.py : recovery bench analysis on synthetic waves
# ==============================================================================
import numpy as np
import pytest

from phasemult import decks, measure, spice

recovery = spice.load_bench("recovery")

VDD = 0.7
PERIOD = 1.5e-9
START = decks.REF_START
FIRST, GAP, SECOND = 30, 50, 30
RESTART = START + (FIRST + GAP) * PERIOD
STOP = RESTART + SECOND * PERIOD
TIME = np.arange(0, STOP, 5e-12)
BAND = 2


def steps(changes, initial=0):
    """A logic wave from (time, level) changes, with 20 ps ramps."""
    wave = np.full(TIME.size, float(initial))
    level = initial
    for when, new in changes:
        ramp = np.clip((TIME - when) / 20e-12, 0, 1)
        wave = wave + (new - level) * ramp
        level = new
    return wave * VDD


def clock(rises, high=PERIOD / 2):
    """Pulses of high seconds from each rise, with 20 ps ramps."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + 20e-12, VDD), (rise + high, VDD),
                   (rise + high + 20e-12, 0.0)]
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def reference_rises():
    first = START + PERIOD * np.arange(FIRST)
    second = RESTART + PERIOD * np.arange(SECOND)
    return np.concatenate([first, second])


def waves(relock=True, relock_band=BAND, end_error=0.5e-12, lost=True, first_band=BAND):
    rises = reference_rises()
    last = START + (FIRST - 1) * PERIOD
    detect = last + 17e-9
    first_lock = START + 20 * PERIOD
    relock_time = RESTART + 20 * PERIOD
    delay = PERIOD + end_error
    locked = [(first_lock, 1)] + ([(detect, 0)] if lost else [])
    if relock:
        locked.append((relock_time, 1))
    pfd = [(START + 12 * PERIOD, 1)] + ([(detect, 0)] if lost else []) \
        + [(RESTART + 10 * PERIOD, 1)]
    preset = [(START + 12 * PERIOD, 0)] + ([(detect, 1)] if lost else []) \
        + [(RESTART + 10 * PERIOD, 0)]
    bands = {}
    for bit in range(3):
        changes = [(START + 8 * PERIOD, (first_band >> bit) & 1)]
        if lost:
            changes.append((detect, 0))
        changes.append((RESTART + 6 * PERIOD, (relock_band >> bit) & 1))
        bands[f"band{bit}"] = steps(changes)
    ref_lost = [(START + 0.5e-9, 0)] + ([(detect, 1), (RESTART + 0.3e-9, 0)] if lost else [])
    out_edges = np.concatenate([rises + k * PERIOD / 6 for k in range(6)])
    stopped = (TIME > last + PERIOD) & (TIME < RESTART)
    clk_out = clock(np.sort(out_edges), PERIOD / 12)
    clk_out[stopped] = VDD
    return {"xdut.tap0": clock(rises + 20e-12),
            "xdut.tap12": clock(rises + 20e-12 + delay),
            "clk_out": clk_out,
            "xdut.vctrl": np.where(stopped, 0.33, 0.29),
            "supply": np.where(stopped, 560e-6, 10e-3),
            "ref_buf": clock(rises),
            "ref_lost": steps(ref_lost, initial=1),
            "preset": steps(preset, initial=1),
            "pfd_en": steps(pfd),
            "locked": steps(locked),
            "cal_fail": np.zeros(TIME.size),
            **bands}


def analyse(probes, model_band=BAND):
    return recovery.analyse(TIME, probes, VDD, PERIOD, RESTART, model_band)


def test_relock_in_the_same_band_passes():
    result = analyse(waves())
    assert result["recovered"] == 1
    assert result["first_band"] == result["relock_band"] == BAND
    assert result["detect_ns"] == pytest.approx(17, abs=0.05)
    assert result["sequencer_cleared"] == 1
    assert result["reset_band"] == 0
    assert result["relock_cycle"] == 20
    assert result["first_lock_cycle"] == 20
    assert result["end_error_ps"] == pytest.approx(0.5, abs=0.01)
    assert result["out_rail_mv"] == pytest.approx(0, abs=1e-6)
    assert result["out_level"] == 1
    assert result["idd_mean_ua"] == pytest.approx(560, rel=1e-3)


def test_relock_in_another_band_fails():
    result = analyse(waves(relock_band=3))
    assert result["relock_band"] == 3
    assert result["recovered"] == 0


def test_model_band_other_than_both_locks_fails():
    assert analyse(waves(), model_band=1)["recovered"] == 0


def test_flag_that_never_returns_fails():
    result = analyse(waves(relock=False))
    assert result["relocked"] == 0
    assert result["recovered"] == 0


def test_ref_lost_never_asserted_fails():
    result = analyse(waves(lost=False))
    assert result["ref_lost"] == 0
    assert result["sequencer_cleared"] == 0
    assert result["recovered"] == 0


def test_line_off_by_twice_the_tolerance_fails():
    result = analyse(waves(end_error=8e-12))
    assert result["end_error_ps"] == pytest.approx(8, abs=0.01)
    assert result["line_one_period"] == 0
    assert result["recovered"] == 0


def test_long_and_short_line_keep_their_sign():
    assert analyse(waves(end_error=-3e-12))["end_error_ps"] == pytest.approx(-3, abs=0.01)
    assert analyse(waves(end_error=3e-12))["end_error_ps"] == pytest.approx(3, abs=0.01)


def test_missing_probe_fails():
    probes = waves()
    del probes["locked"]
    with pytest.raises(measure.MeasureError):
        analyse(probes)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "recovery.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(spice.SpiceError):
        recovery.read_waves(path)
    path.write_text("0 0.1 zero\n")
    with pytest.raises(ValueError):
        recovery.read_waves(path)


def test_reference_gap_in_the_deck():
    points = decks.recovery_edges(PERIOD, 3, 5, 2)
    rises = [t for (t, level), (_, before) in zip(points[1:], points) if level and not before]
    assert len(rises) == 5
    assert rises[3] - rises[2] == pytest.approx(6 * PERIOD)
    assert all(b > a for (a, _), (b, _) in zip(points, points[1:]))
    times, levels = zip(*points)
    gap = np.linspace(START + 3 * PERIOD, START + 8 * PERIOD, 200)
    assert np.all(np.interp(gap, times, levels) == 0)
