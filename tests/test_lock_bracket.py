# ==============================================================================
# test_lock_bracket.py : static error between the step and long runs
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from phasemult import measure, spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lock", ROOT / "bench" / "lock.py")
lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock)

PERIOD = 1.5e-9
SAMPLE = 2e-12
VDD = 0.7
RUN_IN = 4
SLOPE = 40e-6               # volts of vctrl a picosecond of skew


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def clock(edges, stop, width, edge=40e-12):
    t = np.arange(0, stop, SAMPLE)
    v = np.zeros_like(t)
    for time in edges:
        v = np.maximum(v, np.clip((t - time) / edge + 0.5, 0, 1) * (t < time + width))
    return t, VDD * v


def run_waves(static_ps, start_ps, compares, ratio=0.85, out_per_period=6, bump=None):
    """One transistor run: run-in at start_ps, then a first-order decay to static_ps.

    bump adds (index, ps) to one sample of the sequence that starts at the
    last edge before enable.
    """
    cycles = RUN_IN + compares + 1
    ref = 1e-9 + PERIOD * np.arange(cycles)
    settle = np.concatenate([np.ones(RUN_IN), ratio ** np.arange(1, cycles - RUN_IN + 1)])
    error_ps = static_ps + (start_ps - static_ps) * settle
    if bump is not None:
        index, extra = bump
        error_ps[RUN_IN - 1 + index] += extra
    fb = ref + error_ps * 1e-12
    stop = ref[-1] + PERIOD
    t, tap0 = clock(ref, stop, 0.3e-9)
    _, tap12 = clock(fb, stop, 0.3e-9)
    # output edges 10 ps after each slot, so none falls on a tap-0 edge
    out = 1.01e-9 + PERIOD / out_per_period * np.arange(cycles * out_per_period)
    _, clk = clock(out, stop, PERIOD / out_per_period / 2, edge=20e-12)
    enable = ref[RUN_IN - 1] + PERIOD / 2

    vctrl = np.full_like(t, 0.3)
    for edge, skew in zip(ref[RUN_IN + 1:], error_ps[RUN_IN + 1:]):
        vctrl[t > edge + 60e-12] += SLOPE * (skew - static_ps)
    return lock.analyse_run(t, tap0, tap12, clk, np.full_like(t, 2e-3), vctrl, VDD, PERIOD,
                            enable)


def pair(static_ps, long_start_ps=6.0, ratio=0.85, **long_options):
    step = run_waves(static_ps, -45.0, lock.STEP_CYCLES, ratio=0.89)
    long = run_waves(static_ps, long_start_ps, lock.LONG_CYCLES, ratio=ratio, **long_options)
    return step, long


# ------------------------------------------------------------------------------
# Zero of the pump charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("static_ps", [1.5, -2.0, 3.5])
def test_runs_on_both_sides_give_the_zero(static_ps):
    result = lock.analyse_pair(*pair(static_ps))
    assert result["phase_error_signed_ps"] == pytest.approx(static_ps, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(abs(static_ps), abs=0.05)
    assert result["charge_slope_uv_per_ps"] == pytest.approx(40.0, rel=1e-3)
    assert result["compares_down"] == lock.STEP_CYCLES
    assert result["compares_up"] == lock.LONG_CYCLES
    assert result["nearest_down_ps"] < static_ps < result["nearest_up_ps"]
    assert result["right_sign"] == 1


def test_long_run_that_lands_short_does_not_straddle():
    with pytest.raises(lock.BracketError, match="straddle"):
        lock.analyse_pair(*pair(1.5, long_start_ps=-3.0))


def test_two_long_runs_do_not_straddle():
    long = run_waves(0.0, 6.0, lock.LONG_CYCLES)
    with pytest.raises(lock.BracketError):
        lock.analyse_pair(long, long)


def test_zero_is_never_taken_past_the_compares():
    # a charge that is flat on the pumped-down side, so that the fitted line
    # crosses zero beyond the one pumped-up compare
    skews = np.array([-3e-12, -2e-12, -1e-12, 1e-12])
    charges = np.array([-1e-4, -1e-4, -1e-4, 1e-6])
    with pytest.raises(lock.BracketError, match="outside"):
        lock.charge_zero(skews, charges)


def test_far_compares_do_not_pull_the_zero():
    # linear within 10 ps of the zero, flat beyond it, in either order
    skews = np.array([-40, -30, -20, -8, -6, -4, -2, 3, 5, 7, 9]) * 1e-12
    charges = np.clip(skews - 1e-12, -10e-12, 10e-12) * 1e6 * SLOPE
    for order in (slice(None), slice(None, None, -1)):
        fit = lock.charge_zero(skews[order], charges[order])
        assert fit["zero"] == pytest.approx(1e-12, abs=0.01e-12)
        assert fit["down"] == 7 and fit["up"] == 4


def test_unequal_sides_give_the_same_zero_in_both_orders():
    step, long = pair(2.0, ratio=0.7)
    forward = lock.charge_zero(np.concatenate([step["compare_skews"], long["compare_skews"]]),
                               np.concatenate([step["charges"], long["charges"]]))
    backward = lock.charge_zero(np.concatenate([long["compare_skews"], step["compare_skews"]]),
                                np.concatenate([long["charges"], step["charges"]]))
    assert forward["zero"] == pytest.approx(backward["zero"], abs=1e-16)
    assert forward["zero"] == pytest.approx(2e-12, abs=0.05e-12)


def test_charge_that_follows_the_skew_fails():
    skews = np.array([-10e-12, -5e-12, 5e-12, 10e-12])
    with pytest.raises(measure.MeasureError, match="oppose"):
        lock.charge_zero(skews, np.array([1e-4, 5e-5, -5e-5, -1e-4]))


@pytest.mark.parametrize("skews, charges", [
    ([-1e-12, 1e-12], [-1e-4]),
    ([-1e-12, np.nan], [-1e-4, 1e-4]),
    ([], []),
])
def test_garbled_compares_fail(skews, charges):
    with pytest.raises(measure.MeasureError):
        lock.charge_zero(np.array(skews), np.array(charges))


# ------------------------------------------------------------------------------
# Direction of the correction
# ------------------------------------------------------------------------------

def test_tiny_move_past_the_rest_point_is_right():
    # settles 0.3 ps late, then drifts by -0.01 and -0.08 ps
    skews = np.array([-30, -20, -12, -6, -2.5, -0.8, 0.1, 0.3, 0.29, 0.21]) * 1e-12
    assert lock.right_direction(skews, 0.0, skip=0)


def test_wrong_move_beyond_the_tolerance_is_wrong():
    skews = np.array([-30, -20, -12, -6, -2.5, -3.5, -1.0, 0.1]) * 1e-12
    assert not lock.right_direction(skews, 0.0, skip=0)


def test_direction_is_judged_against_the_rest_point():
    # the same sequence is right toward 3 ps and wrong toward -3 ps
    skews = np.array([-1, 0, 0.8, 1.5, 2.0]) * 1e-12
    assert lock.right_direction(skews, 3e-12, skip=0)
    assert not lock.right_direction(skews, -3e-12, skip=0)


def test_long_run_moving_away_is_wrong():
    step, long = pair(1.0, long_start_ps=3.0, ratio=1.08)
    result = lock.analyse_pair(step, long)
    assert result["long_right_sign"] == 0 and result["right_sign"] == 0


def test_direction_needs_two_samples():
    with pytest.raises(measure.MeasureError):
        lock.right_direction(np.array([1e-12, 2e-12, 3e-12]), 0.0)


# ------------------------------------------------------------------------------
# Count and power near lock
# ------------------------------------------------------------------------------

def test_count_and_power_come_from_the_long_run():
    result = lock.analyse_pair(*pair(1.0))
    assert result["out_cycles"] == 60
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_wrong_multiple_is_counted():
    step, long = pair(1.0, out_per_period=5)
    assert lock.analyse_pair(step, long)["out_cycles"] == 50


def test_step_run_far_from_lock_is_not_counted():
    step, _ = pair(1.0)
    assert "out_cycles" not in step and "power_mw" not in step


@pytest.mark.parametrize("index", [0, lock.LONG_CYCLES + 1])
def test_one_cycle_beyond_the_window_stops_the_count(index):
    # the first and the last sample of the window, each pushed past it
    step, long = pair(1.0, bump=(index, 9.0))
    assert "out_cycles" not in long
    with pytest.raises(measure.MeasureError, match="counts? as locked"):
        lock.analyse_pair(step, long)


def test_window_edge_inside_is_counted():
    edges = PERIOD * np.arange(12)
    skews = np.full(12, 20e-12)
    skews[1:] = [7.9e-12, -7.9e-12] * 5 + [0.0]
    assert lock.locked_window(edges, skews) == (edges[1], edges[-1])
    skews[1] = 8.1e-12
    assert lock.locked_window(edges, skews) is None


def test_run_shorter_than_the_window_fails():
    with pytest.raises(measure.MeasureError):
        lock.locked_window(PERIOD * np.arange(5), np.zeros(5))


def test_run_without_feedback_fails():
    cycles = RUN_IN + lock.LONG_CYCLES + 1
    ref = 1e-9 + PERIOD * np.arange(cycles)
    t, tap0 = clock(ref, ref[-1] + PERIOD, 0.3e-9)
    flat = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        lock.analyse_run(t, tap0, flat, tap0, flat, flat + 0.3, VDD, PERIOD, ref[3] + PERIOD / 2)


# ------------------------------------------------------------------------------
# Start of the long run
# ------------------------------------------------------------------------------

class Line:
    """A straight line curve, 5 ps a millivolt, one period long at 0.3 V."""
    vlo, vhi = 0.2, 0.35

    def line_delay(self, vctrl, band):
        return PERIOD + (0.3 - vctrl) * 5e-9


@pytest.mark.parametrize("start", [-45e-12, -30e-12, 10e-12])
def test_long_start_is_placed_from_its_anchor(start):
    vctrl = lock.long_start(Line(), 2, 0.309, start)
    assert vctrl == pytest.approx(0.309 - (6e-12 - start) / 5e-9, abs=1e-6)


def test_long_start_outside_the_window_fails():
    with pytest.raises(spice.SpiceError):
        lock.long_start(Line(), 2, 0.21, -600e-12)


# ------------------------------------------------------------------------------
# Anchor of the long run
# ------------------------------------------------------------------------------

def test_lag_of_a_step_follows_its_time_constant():
    time = np.arange(0, 10e-9, 1e-12)
    step = np.where(time > 1e-9, 0.31, 0.30)
    out = lock.lagged(time, step, 2e-9)
    assert out[0] == 0.30
    assert np.interp(3e-9, time, out) == pytest.approx(0.30 + 0.01 * (1 - np.exp(-1)), abs=2e-5)
    assert np.interp(1e-9, time, out) == pytest.approx(0.30, abs=1e-6)


def test_no_lag_leaves_the_wave():
    time = np.linspace(0, 1e-9, 11)
    wave = np.linspace(0.3, 0.31, 11)
    assert np.array_equal(lock.lagged(time, wave, 0.0), wave)


def test_end_anchor_reads_the_bias_of_the_last_pass():
    # vctrl ramps up 1 mV a period, so with a lag tau the bias runs tau
    # behind it, read half a period before the last edge
    time = np.arange(0, 20e-9, 1e-12)
    vctrl = 0.3 + (1e-3 / PERIOD) * time
    edges = 1e-9 + PERIOD * np.arange(12)
    run = {"time": time, "vctrl": vctrl, "edges": edges, "skews": np.linspace(-20e-12, -4e-12, 12)}
    tau = 0.75e-9
    vctrl_seen, skew = lock.end_anchor(run, PERIOD, tau)
    assert skew == pytest.approx(-4e-12)
    expected = 0.3 + (1e-3 / PERIOD) * (edges[-1] - PERIOD / 2 - tau)
    assert vctrl_seen == pytest.approx(expected, abs=2e-6)
    assert lock.end_anchor(run, PERIOD, 0.0)[0] == pytest.approx(expected + 0.5e-3, abs=2e-6)


# ------------------------------------------------------------------------------
# DC point of the long run
# ------------------------------------------------------------------------------

class Stop(Exception):
    pass


@pytest.fixture
def captured_tries(monkeypatch, tmp_path):
    """The tries that transistor_run hands to run_tries, at tt."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /pdk/7nm_TT.pm\n")

    class Context:
        vdd = VDD
        workdir = tmp_path

    Context.header = header
    seen = []

    def run_tries(context, tries, **options):
        seen.extend(tries)
        raise Stop
    monkeypatch.setattr(lock.spice, "run_tries", run_tries)

    def run(solution):
        seen.clear()
        with pytest.raises(Stop):
            lock.transistor_run(Context(), "long", 2, 0.29, PERIOD, lock.LONG_CYCLES, "line long",
                                solution)
        return seen
    return run


def test_long_run_starts_from_the_step_runs_dc_point_then_from_zero(captured_tries):
    tries = captured_tries({"q9": 0.7, "xdut.vctrl": 0.31})
    names = [name for name, _, _ in tries]
    assert names == ["long"] + [f"long_retry{k}" for k in range(1, len(tries))]
    assert ".nodeset v(q9)=0.7" in tries[0][1] and "from the step run" in tries[0][2]
    assert all(".nodeset" not in body for _, body, _ in tries[1:])
    assert len(tries) == 2 + len(lock.RETRY_SETTINGS)


def test_run_without_a_solution_starts_from_zero(captured_tries):
    tries = captured_tries(None)
    assert tries[0][0] == "long" and all(".nodeset" not in body for _, body, _ in tries)


# ------------------------------------------------------------------------------
# Standby supply
# ------------------------------------------------------------------------------

def test_standby_settled_supply():
    assert lock.standby_settled(130e-6, 129e-6)
    assert lock.standby_settled(129e-6, 130e-6)


@pytest.mark.parametrize("end, half", [(60e-6, 45e-6), (45e-6, 60e-6), (200e-6, 100e-6)])
def test_standby_moving_supply_fails(end, half):
    assert not lock.standby_settled(end, half)


def test_standby_small_supply_uses_the_floor():
    assert lock.standby_settled(4.3e-6, 4.0e-6)
    assert not lock.standby_settled(4.3e-6, 3.0e-6)


@pytest.mark.parametrize("end, half", [(float("nan"), 1e-6), (1e-6, float("nan")), (-2e-6, -2e-6),
                                       (0.0, 0.0)])
def test_standby_garbled_supply_fails(end, half):
    assert not lock.standby_settled(end, half)
