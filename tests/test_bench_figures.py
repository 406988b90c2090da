# ==============================================================================
# test_bench_figures.py : figures of the line and lock benches
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from phasemult import measure

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


line = load("line")
lock = load("lock")
refloss = load("refloss")

LOW, HIGH = 0.2, 0.33


def points(slow, fast):
    out = [{"band": b, "vctrl": LOW, "line_ps": d} for b, d in enumerate(slow)]
    out += [{"band": b, "vctrl": HIGH, "line_ps": d} for b, d in enumerate(fast)]
    return out


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

SLOW = [1300.0, 1700, 2200, 2700, 3300, 3800, 4400, 4900]
FAST = [880.0, 1120, 1420, 1760, 2110, 2470, 2830, 3190]


def test_line_range():
    result = line.figures_from(points(SLOW, FAST), LOW, HIGH)
    assert result["fmin_mhz"] == pytest.approx(1e6 / 4900)
    assert result["fmax_mhz"] == pytest.approx(1e6 / 880)


@pytest.mark.parametrize("worst", [0, 6])
def test_line_overlap_takes_the_worst_band(worst):
    fast = list(FAST)
    fast[worst + 1] = SLOW[worst] / 1.03
    result = line.figures_from(points(SLOW, fast), LOW, HIGH)
    assert result["overlap_min_pct"] == pytest.approx(3.0)
    assert result["overlap_min_band"] == worst


def test_line_missing_band_fails():
    with pytest.raises(ValueError):
        line.figures_from(points(SLOW[:-1], FAST), LOW, HIGH)


def test_line_swapped_window_fails():
    with pytest.raises(ValueError):
        line.figures_from(points(FAST, SLOW), LOW, HIGH)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

PERIOD = 1.5e-9
STEP = 2e-12


def clock(edges, stop, width=0.3e-9, high=0.7, edge=40e-12):
    """Rising edges at the given times, each held high for width."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for time in edges:
        v = np.maximum(v, np.clip((t - time) / edge + 0.5, 0, 1) * (t < time + width))
    return t, high * v


def loop_waves(static_ps, decay=0.8, cycles=60, out_per_period=6):
    ref = 1e-9 + PERIOD * np.arange(cycles)
    error = (static_ps + 200 * decay ** np.arange(cycles)) * 1e-12
    fb = ref + error
    stop = ref[-1] + PERIOD
    t, tap0 = clock(ref, stop)
    _, tap12 = clock(fb, stop)
    out = 1e-9 + PERIOD / out_per_period * np.arange(cycles * out_per_period)
    _, clk = clock(out, stop, width=PERIOD / out_per_period / 2, edge=20e-12)
    supply = np.full_like(t, 10e-3)
    return t, tap0, tap12, clk, supply


@pytest.mark.parametrize("static_ps", [2.5, -2.5])
def test_lock_settles_with_its_static_error(static_ps):
    t, tap0, tap12, clk, supply = loop_waves(static_ps)
    result = lock.analyse(t, tap0, tap12, clk, supply, 0.7, PERIOD, 2e-9)
    assert result["locked"] == 1
    assert result["phase_error_ps"] == pytest.approx(2.5, abs=0.2)
    assert np.sign(result["phase_error_signed_ps"]) == np.sign(static_ps)
    assert result["out_cycles"] == 60
    assert result["power_mw"] == pytest.approx(7.0, rel=1e-3)


def test_lock_counts_a_wrong_multiple():
    t, tap0, tap12, clk, supply = loop_waves(1.0, out_per_period=5)
    result = lock.analyse(t, tap0, tap12, clk, supply, 0.7, PERIOD, 2e-9)
    assert result["out_cycles"] == 50


def test_lock_that_never_settles():
    t, tap0, tap12, clk, supply = loop_waves(0.0, decay=0.995)
    result = lock.analyse(t, tap0, tap12, clk, supply, 0.7, PERIOD, 2e-9)
    assert result["locked"] == 0


def test_lock_initial_error_is_taken_before_enable():
    t, tap0, tap12, clk, supply = loop_waves(2.5)
    result = lock.analyse(t, tap0, tap12, clk, supply, 0.7, PERIOD, 2e-9)
    assert result["initial_error_pct"] == pytest.approx(100 * 202.5e-12 / PERIOD, abs=0.2)


def test_lock_without_an_edge_before_enable_fails():
    t, tap0, tap12, clk, supply = loop_waves(2.5)
    with pytest.raises(measure.MeasureError):
        lock.analyse(t, tap0, tap12, clk, supply, 0.7, PERIOD, 0.5e-9)


@pytest.mark.parametrize("delays, band", [([0.80, 0.85, 0.87, 0.95], 2),
                                          ([0.87, 0.80], 0),
                                          ([0.80, 0.87], 1),
                                          ([0.50, 0.89], 0)])
def test_band_pick_keeps_ten_percent(delays, band):
    assert lock.pick_band([d * PERIOD for d in delays], PERIOD) == band


def test_band_pick_with_every_band_long_fails():
    with pytest.raises(Exception):
        lock.pick_band([0.95 * PERIOD, 1.2 * PERIOD], PERIOD)


BIAS_TAU = 2e-9
BIAS_POLE = 1 / (2 * np.pi * BIAS_TAU)


class LaggedParams:
    bias_tau = BIAS_TAU


@pytest.mark.parametrize("ends, at_lock, widest", [([30e6, 20e6], 25e6, 30e6),
                                                    ([20e6, 31e6], 25e6, 31e6),
                                                    ([20e6, 21e6], 26e6, 26e6)])
def test_bias_pole_over_the_widest_loop(monkeypatch, ends, at_lock, widest):
    monkeypatch.setattr(lock.model_bench, "loop_bandwidths",
                        lambda params, period: {"band": 2, "lock": 0.3, "ends": ends,
                                                "at_lock": at_lock})
    result = lock.bias_pole(LaggedParams(), PERIOD)
    assert result["bias_lag_ns"] == pytest.approx(2.0)
    assert result["bias_pole_mhz"] == pytest.approx(79.577, rel=1e-4)
    assert result["bias_pole_ratio"] == pytest.approx(BIAS_POLE / widest, rel=1e-12)


def test_bias_pole_of_the_typical_parameters():
    from model.params import LoopParams
    data = LoopParams.load(ROOT / "model" / "corners" / "tt.json").to_dict()
    data["bias_tau"] = BIAS_TAU
    params = LoopParams.from_dict(data)
    figures = lock.model_bench.figures(params)
    widest = max(figures["bw_mhz"] + [figures["bw_lock_mhz"]])
    result = lock.bias_pole(params, 1 / 667e6)
    assert result["bias_pole_ratio"] == pytest.approx(BIAS_POLE / 1e6 / widest, rel=1e-9)


def test_bias_pole_without_a_measured_lag_fails():
    class Unlagged:
        bias_tau = 0.0
    with pytest.raises(lock.loop.LoopError, match="bias lag"):
        lock.bias_pole(Unlagged(), PERIOD)


def test_lock_with_a_dead_feedback_fails():
    t, tap0, _, clk, supply = loop_waves(0.0)
    with pytest.raises(measure.MeasureError):
        lock.analyse(t, tap0, np.zeros_like(t), clk, supply, 0.7, PERIOD, 2e-9)


# ------------------------------------------------------------------------------
# Missing reference
# ------------------------------------------------------------------------------

VDD = 0.7
REF_EDGES = [2e-9, 3.5e-9, 5e-9, 6.5e-9]


def ramp(t, time, rising, edge=30e-12):
    """0 to 1 (or 1 to 0) through time."""
    share = np.clip((t - time) / edge + 0.5, 0, 1)
    return share if rising else 1 - share


def loss_waves(detect=17e-9, rail=1, sag=0.0, lost_falls=True, stop=40e-9, early=None):
    t = np.arange(0, stop, STEP)
    _, ref = clock(REF_EDGES, stop, width=0.75e-9, high=VDD)
    lost = np.ones_like(t)
    if lost_falls:
        lost = ramp(t, REF_EDGES[0] + 0.8e-9, False) + ramp(t, REF_EDGES[-1] + detect, True)
    if early is not None:
        lost = np.maximum(lost, ramp(t, early, True) * ramp(t, early + 0.3e-9, False))
    lost = VDD * np.clip(lost, 0, 1)
    running = 0.5 * VDD * (1 + np.sign(np.sin(2 * np.pi * t / 0.25e-9)))
    held = VDD * rail - sag * np.clip((t - 30e-9) / 5e-9, 0, 1)
    out = np.where(t < REF_EDGES[-1] + detect + 0.2e-9, running, held)
    supply = np.where(t < REF_EDGES[-1] + detect, 3e-3, 480e-6)
    return t, ref, lost, out, supply


@pytest.mark.parametrize("detect", [12e-9, 25e-9])
def test_refloss_detection_time(detect):
    result = refloss.analyse(*loss_waves(detect=detect), VDD)
    assert result["detect_ns"] == pytest.approx(detect * 1e9, abs=0.05)
    assert result["out_rail_v"] == pytest.approx(0, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(480, rel=1e-3)


@pytest.mark.parametrize("rail", [0, 1])
def test_refloss_takes_the_rail_that_clk_out_holds(rail):
    result = refloss.analyse(*loss_waves(rail=rail), VDD)
    assert result["out_level"] == rail
    assert result["out_rail_v"] == pytest.approx(0, abs=1e-6)


def test_refloss_catches_a_drifting_output():
    result = refloss.analyse(*loss_waves(sag=0.1), VDD)
    assert result["out_rail_v"] == pytest.approx(0.1, abs=1e-3)


def test_refloss_without_detection_fails():
    t, ref, lost, out, supply = loss_waves()
    with pytest.raises(measure.MeasureError):
        refloss.analyse(t, ref, np.minimum(lost, 0.1), out, supply, VDD)


def test_refloss_with_ref_lost_never_falling_fails():
    with pytest.raises(measure.MeasureError):
        refloss.analyse(*loss_waves(lost_falls=False), VDD)


def test_refloss_with_a_trip_while_running_fails():
    with pytest.raises(measure.MeasureError):
        refloss.analyse(*loss_waves(early=4.2e-9), VDD)


def bias_wave(t, on, off):
    """bias_en from low to high at on and back to low at off, None for never."""
    wave = np.zeros_like(t)
    if on is not None:
        wave += ramp(t, on, True)
    if off is not None:
        wave -= ramp(t, off, True)
    return VDD * np.clip(wave, 0, 1)


@pytest.mark.parametrize("delay", [0.1e-9, 0.6e-9])
def test_refloss_bias_turns_off_after_ref_lost(delay):
    t, ref, lost, out, supply = loss_waves(detect=17e-9)
    rise = REF_EDGES[-1] + 17e-9
    result = refloss.analyse(t, ref, lost, out, supply, VDD,
                             bias_wave(t, REF_EDGES[-1], rise + delay))
    assert result["bias_off_ns"] == pytest.approx(delay * 1e9, abs=0.01)


def test_refloss_bias_left_on_fails():
    t, ref, lost, out, supply = loss_waves()
    with pytest.raises(measure.MeasureError):
        refloss.analyse(t, ref, lost, out, supply, VDD, bias_wave(t, REF_EDGES[-1], None))


def test_refloss_bias_never_on_fails():
    t, ref, lost, out, supply = loss_waves()
    with pytest.raises(measure.MeasureError):
        refloss.analyse(t, ref, lost, out, supply, VDD, bias_wave(t, None, None))


def test_refloss_bias_off_before_ref_lost_fails():
    t, ref, lost, out, supply = loss_waves(detect=17e-9)
    early = REF_EDGES[-1] + 5e-9
    with pytest.raises(measure.MeasureError):
        refloss.analyse(t, ref, lost, out, supply, VDD, bias_wave(t, REF_EDGES[-1], early))


def test_refloss_run_too_short_after_detection_fails():
    with pytest.raises(measure.MeasureError):
        refloss.analyse(*loss_waves(detect=17e-9, stop=25e-9), VDD)


def test_refloss_without_a_reference_fails():
    t, ref, lost, out, supply = loss_waves()
    with pytest.raises(measure.MeasureError):
        refloss.analyse(t, np.zeros_like(t), lost, out, supply, VDD)


# ------------------------------------------------------------------------------
# Lock bench, settling run
# ------------------------------------------------------------------------------

def settle_record(flags, errors_ps, bands=None, cal_fail=0):
    size = len(flags)
    return {"locked": flags, "cal_fail": [cal_fail] * size, "band": bands or [2] * size,
            "line_delay": [PERIOD + e * 1e-12 for e in errors_ps], "vctrl": [0.31] * size}


def test_settling_flag_held_and_settled():
    errors = list(200 * 0.8 ** np.arange(80))
    flags = [0] * 40 + [1] * 40
    result = lock.analyse_settling(settle_record(flags, errors), PERIOD)
    assert result["flag_held"] == 1 and result["flag_cycle"] == 40 and result["settled"] == 1


def test_settling_flag_dropped_is_not_locked():
    errors = list(200 * 0.8 ** np.arange(80))
    flags = [0] * 40 + [1] * 30 + [0] * 10
    result = lock.analyse_settling(settle_record(flags, errors), PERIOD)
    assert result["flag_held"] == 0 and result["settled"] == 0


def test_settling_with_cal_fail_is_not_locked():
    errors = list(200 * 0.8 ** np.arange(80))
    result = lock.analyse_settling(settle_record([1] * 80, errors, cal_fail=1), PERIOD)
    assert result["settled"] == 0


def test_settling_record_garbled_fails():
    record = settle_record([1] * 40, [0.0] * 40)
    record["line_delay"] = record["line_delay"][:10]
    with pytest.raises(measure.MeasureError):
        lock.analyse_settling(record, PERIOD)
