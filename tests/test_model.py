# ==============================================================================
# test_model.py : phase-domain model of the loop
# ==============================================================================
import json

import numpy as np
import pytest

from model import coldstart, compare, loop, sampler, timing
from model.params import BANDS, LoopParams, ParamsError

F_HIGH = 667e6
PERIOD = 1 / F_HIGH
GRID = np.array([0.20, 0.265, 0.33])
SLOPE = 5e-9          # K_dl of 5 ps/mV
CURRENT = 30e-6
GAIN = 0.15


def linear_params(i_up=CURRENT, i_dn=CURRENT, overlap=100e-12, gain=GAIN):
    """Straight delay lines, 1.3:1 a band, with band 3 through one period at mid-window."""
    delay = np.empty((BANDS, GRID.size))
    for band in range(BANDS):
        at_mid = PERIOD * 1.3 ** (band - 3)
        delay[band] = at_mid - SLOPE * (GRID - GRID[1])
    return LoopParams(corner="tt", vlo=GRID[0], vhi=GRID[-1], vctrl_grid=GRID, delay=delay,
                      i_up=i_up, i_dn=i_dn, overlap=overlap,
                      c_lf=SLOPE * CURRENT / gain)


# ------------------------------------------------------------------------------
# Bandwidth and step response
# ------------------------------------------------------------------------------

def test_gain_of_the_linear_line():
    params = linear_params()
    assert loop.gain(params, 3, PERIOD, 0.25) == pytest.approx(GAIN, rel=1e-9)


def test_bandwidth_matches_the_closed_form():
    params = linear_params()
    closed = loop.bandwidth_closed_form(GAIN, PERIOD)
    assert closed == pytest.approx(17.29e6, rel=1e-3)
    assert loop.bandwidth(params, 3, PERIOD, 0.25) == pytest.approx(closed, rel=0.01)


def test_bandwidth_of_a_small_gain():
    g = 0.01
    assert loop.bandwidth_from_gain(g, PERIOD) == pytest.approx(g * F_HIGH / (2 * np.pi), rel=0.01)


@pytest.mark.parametrize("g", [0.0, -0.1, 0.9])
def test_gain_without_a_bandwidth_fails(g):
    with pytest.raises(loop.LoopError):
        loop.bandwidth_from_gain(g, PERIOD)


def test_step_response_decays_by_one_minus_g():
    params = linear_params()
    start = GRID[1] + 0.1 * PERIOD / SLOPE
    errors = loop.step_response(params, 3, PERIOD, start, 30, idle=0)
    expected = errors[0] * (1 - GAIN) ** np.arange(30)
    assert errors[0] == pytest.approx(-0.1 * PERIOD, rel=1e-6)
    assert errors == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_twice_the_pump_current_doubles_g():
    single = linear_params()
    double = linear_params(i_up=2 * CURRENT, i_dn=2 * CURRENT)
    assert loop.gain(double, 3, PERIOD, 0.25) == pytest.approx(2 * loop.gain(single, 3, PERIOD, 0.25))
    start = GRID[1] - 0.1 * PERIOD / SLOPE
    errors = loop.step_response(double, 3, PERIOD, start, 10, idle=0)
    assert errors[1:] / errors[:-1] == pytest.approx([1 - 2 * GAIN] * 9, rel=1e-6)


@pytest.mark.parametrize("i_up, i_dn, sign", [(33e-6, 30e-6, -1), (30e-6, 33e-6, +1)])
def test_unequal_currents_leave_the_charge_balance_error(i_up, i_dn, sign):
    params = linear_params(i_up=i_up, i_dn=i_dn)
    errors = loop.step_response(params, 3, PERIOD, GRID[-1], 300, idle=0)
    expected = loop.static_error(params, 0.265)
    assert np.sign(expected) == sign
    assert abs(expected) == pytest.approx(100e-12 * abs(i_up - i_dn) / min(i_up, i_dn))
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


def test_lock_point_of_the_linear_line():
    params = linear_params()
    assert loop.lock_vctrl(params, 3, PERIOD) == pytest.approx(GRID[1], abs=1e-6)
    assert loop.lock_vctrl(params, 7, PERIOD) is None


# ------------------------------------------------------------------------------
# Gain of a part locked away from the nominal lock point
# ------------------------------------------------------------------------------
# Band 3 runs straight from 2 T at vlo to T / 2 at vhi.

STRETCH_SLOPE = 1.5 * PERIOD / (GRID[-1] - GRID[0])
STRETCH_GAIN = 0.2


def stretched_params():
    delay = np.empty((BANDS, GRID.size))
    for band in range(BANDS):
        delay[band] = 1.3 ** (band - 3) * (2 * PERIOD - STRETCH_SLOPE * (GRID - GRID[0]))
    return LoopParams(corner="tt", vlo=GRID[0], vhi=GRID[-1], vctrl_grid=GRID, delay=delay,
                      i_up=0.9 * CURRENT, i_dn=1.1 * CURRENT, overlap=100e-12,
                      c_lf=STRETCH_SLOPE * CURRENT / STRETCH_GAIN)


STRETCH_LOCK = GRID[0] + PERIOD / STRETCH_SLOPE


@pytest.mark.parametrize("vctrl, scale", [(GRID[0], 0.5), (GRID[-1], 2.0), (STRETCH_LOCK, 1.0)])
def test_locked_gain_scales_by_the_period_over_the_line(vctrl, scale):
    params = stretched_params()
    assert params.line_delay(vctrl, 3) == pytest.approx(PERIOD / scale, rel=1e-9)
    expected = STRETCH_GAIN * scale
    assert loop.gain(params, 3, PERIOD, vctrl) == pytest.approx(STRETCH_GAIN, rel=1e-9)
    assert loop.locked_gain(params, 3, PERIOD, vctrl) == pytest.approx(expected, rel=1e-9)
    assert loop.locked_bandwidth(params, 3, PERIOD, vctrl) == pytest.approx(
        loop.bandwidth_from_gain(expected, PERIOD), rel=1e-9)


def test_locked_gain_at_the_lock_point_is_the_gain():
    params = stretched_params()
    lock = loop.lock_vctrl(params, 3, PERIOD)
    assert lock == pytest.approx(STRETCH_LOCK, abs=1e-6)
    assert loop.locked_gain(params, 3, PERIOD, lock) == pytest.approx(
        loop.gain(params, 3, PERIOD, lock), rel=1e-6)
    assert loop.locked_bandwidth(params, 3, PERIOD, lock) == pytest.approx(
        loop.bandwidth(params, 3, PERIOD, lock), rel=1e-6)


def test_line_of_one_period_keeps_the_gain():
    params = linear_params()
    assert params.line_delay(GRID[1], 3) == pytest.approx(PERIOD, rel=1e-12)
    assert loop.locked_gain(params, 3, PERIOD, GRID[1]) == pytest.approx(GAIN, rel=1e-9)
    assert loop.locked_bandwidth(params, 3, PERIOD, GRID[1]) == pytest.approx(
        loop.bandwidth(params, 3, PERIOD, GRID[1]), rel=1e-9)


@pytest.mark.parametrize("pump_scale", [0.84, 1.3])
def test_pump_scale_scales_the_locked_gain(pump_scale):
    params = stretched_params()
    expected = STRETCH_GAIN * 0.5 * pump_scale
    assert loop.locked_gain(params, 3, PERIOD, GRID[0], pump_scale) == pytest.approx(
        expected, rel=1e-9)
    assert loop.locked_bandwidth(params, 3, PERIOD, GRID[0], pump_scale) == pytest.approx(
        loop.bandwidth_from_gain(expected, PERIOD), rel=1e-9)


@pytest.mark.parametrize("pump_scale", [0.0, -1.0, float("nan"), None, True])
def test_garbled_pump_scale_fails(pump_scale):
    with pytest.raises(loop.LoopError):
        loop.locked_gain(stretched_params(), 3, PERIOD, GRID[0], pump_scale)


@pytest.mark.parametrize("band, period, vctrl", [
    (-1, PERIOD, 0.25),
    (BANDS, PERIOD, 0.25),
    (3.0, PERIOD, 0.25),
    (True, PERIOD, 0.25),
    (None, PERIOD, 0.25),
    (3, 0.0, 0.25),
    (3, -PERIOD, 0.25),
    (3, float("nan"), 0.25),
    (3, None, 0.25),
    (3, PERIOD, GRID[0] - 0.01),
    (3, PERIOD, GRID[-1] + 0.01),
    (3, PERIOD, float("nan")),
    (3, PERIOD, None),
])
def test_locked_gain_of_a_garbled_point_fails(band, period, vctrl):
    with pytest.raises(loop.LoopError):
        loop.locked_gain(stretched_params(), band, period, vctrl)


# ------------------------------------------------------------------------------
# Loop controls and fault hooks
# ------------------------------------------------------------------------------

def test_preset_ties_vctrl_to_vhi():
    model = loop.Loop(linear_params(), 3, PERIOD)
    model.vctrl = 0.21
    result = model.step(preset=True, pfd_en=True)
    assert result["vctrl"] == GRID[-1]
    assert model.vctrl == GRID[-1]


def test_pfd_en_gates_the_pump():
    model = loop.Loop(linear_params(), 3, PERIOD)
    for _ in range(5):
        model.step(preset=False, pfd_en=False)
    assert model.vctrl == GRID[-1]
    model.step(preset=False, pfd_en=True)
    assert model.vctrl < GRID[-1]


def test_vctrl_stays_inside_the_window():
    model = loop.Loop(linear_params(), 0, PERIOD)
    for _ in range(20):
        model.step()
    assert model.vctrl == GRID[0]


def test_stuck_pump_and_stuck_vhi():
    model = loop.Loop(linear_params(), 3, PERIOD)
    model.stuck_pump = True
    for _ in range(5):
        model.step()
    assert model.vctrl == GRID[-1]
    model = loop.Loop(linear_params(), 3, PERIOD)
    model.stuck_vhi = True
    model.vctrl = 0.25
    assert model.step()["vctrl"] == GRID[-1]
    assert model.vctrl == GRID[-1]


def test_drift_scales_the_line():
    model = loop.Loop(linear_params(), 3, PERIOD)
    model.vctrl = GRID[1]
    model.drift = 1.05
    assert model.step(pfd_en=False)["line_delay"] == pytest.approx(1.05 * PERIOD)


# ------------------------------------------------------------------------------
# Sampler word
# ------------------------------------------------------------------------------

def taps(*numbers):
    return sum(1 << (k - 1) for k in numbers)


def test_short_line_reads_all_zeros():
    word = sampler.sampler_word(0.3e-9, 1e-9)
    assert word == 0
    assert sampler.reads_short(word) and not sampler.in_window(word)


def test_line_of_one_period_is_a_run_ending_at_tap_12():
    word = sampler.sampler_word(1.0e-9, 1e-9)
    assert word == taps(7, 8, 9, 10, 11, 12)
    assert sampler.reads_short(word) and sampler.in_window(word)
    assert not sampler.reads_long(word) and not sampler.two_runs(word)


def test_line_below_the_window_reads_q13():
    word = sampler.sampler_word(0.9e-9, 1e-9)
    assert word == taps(7, 8, 9, 10, 11, 12, 13)
    assert sampler.reads_short(word) and not sampler.in_window(word)


def test_line_past_12t_over_11_reads_long():
    word = sampler.sampler_word(1.1e-9, 1e-9)
    assert word == taps(6, 7, 8, 9, 10)
    assert sampler.reads_long(word) and not sampler.in_window(word)


def test_long_line_shows_two_runs():
    word = sampler.sampler_word(2.3e-9, 1e-9)
    assert word == taps(3, 4, 5, 8, 9, 10)
    assert sampler.two_runs(word) and not sampler.reads_short(word)


def test_duty_moves_the_run_start():
    assert sampler.sampler_word(1.0e-9, 1e-9, duty=0.3) == taps(9, 10, 11, 12)
    assert sampler.sampler_word(1.0e-9, 1e-9, duty=0.7) == taps(4, 5, 6, 7, 8, 9, 10, 11, 12)


@pytest.mark.parametrize("delay, period, duty", [(0, 1e-9, 0.5), (1e-9, 0, 0.5), (1e-9, 1e-9, 1.0)])
def test_word_of_a_garbled_line_fails(delay, period, duty):
    with pytest.raises(ValueError):
        sampler.sampler_word(delay, period, duty)


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

CONSTANTS = dict(timing.AGREED)


def test_search_keeps_the_band_below_the_first_long_one():
    # band 3 is 1.175 ns at vhi and band 4 is 1.625 ns, against 1.5 ns
    assert coldstart.search_band(linear_params(), PERIOD) == (3, 5)
    assert coldstart.search_band(linear_params(), 1.3 * PERIOD) == (4, 6)


def test_cold_start_adds_the_sequence():
    params = linear_params()
    band, phases = coldstart.cold_start_cycles(params, PERIOD, constants=CONSTANTS)
    _, probes = coldstart.search_band(params, PERIOD)
    model = loop.Loop(params, band, PERIOD)
    first = next(n for n in range(500) if sampler.in_window(model.step()["q"]))
    assert phases == {"reset": 1, "bias": 64, "search": 48 * probes, "preset": 32,
                      "locking": first + 2 + 64}
    seconds = coldstart.cold_start(params, PERIOD, constants=CONSTANTS)
    assert seconds == pytest.approx(sum(phases.values()) * PERIOD)


def test_slower_reference_probes_more_bands():
    params = linear_params()
    fast = coldstart.cold_start_cycles(params, PERIOD, constants=CONSTANTS)
    slow = coldstart.cold_start_cycles(params, 1.3 * PERIOD, constants=CONSTANTS)
    assert slow[0] > fast[0]
    assert slow[1]["search"] > fast[1]["search"]


def test_reference_too_fast_for_band_0_fails():
    params = linear_params()
    with pytest.raises(coldstart.ColdStartError, match="band 0"):
        coldstart.cold_start(params, 0.2 * PERIOD, constants=CONSTANTS)


def test_loop_that_never_locks_fails():
    params = linear_params(gain=1e-4)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cold_start(params, PERIOD, constants=CONSTANTS)


# ------------------------------------------------------------------------------
# Timing constants
# ------------------------------------------------------------------------------

PACKAGE = "\n".join(f"  localparam int {name} = {value};" for name, value in CONSTANTS.items())


def test_constants_read_from_the_package(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text(PACKAGE.replace("LOCK_CYCLES = 64", "LOCK_CYCLES = 32"))
    values = timing.constants(path)
    assert values["LOCK_CYCLES"] == 32
    assert values["TEST_LOCK_CYCLES"] == 8


def test_package_without_a_constant_fails(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text(PACKAGE.replace("localparam int SYNC_STAGES = 2;", ""))
    with pytest.raises(timing.TimingError):
        timing.constants(path)


def test_missing_package_fails_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(timing.TimingError):
        timing.constants(tmp_path / "absent.sv")


def test_missing_package_outside_signoff_gives_the_agreed_values(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert timing.constants(tmp_path / "absent.sv") == timing.AGREED


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def scaled_current(factor):
    params = linear_params()
    start = GRID[1] - 0.2 * PERIOD / SLOPE
    measured = loop.step_response(params, 3, PERIOD, start, 60, idle=0)
    other = linear_params(i_up=factor * CURRENT, i_dn=factor * CURRENT)
    return compare.model_error_pct(measured, loop.step_response(other, 3, PERIOD, start, 60, idle=0))


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pump_off_by_two_fails_the_agreement(factor):
    assert scaled_current(factor) > 20


@pytest.mark.parametrize("factor", [0.95, 1.05])
def test_pump_off_by_five_percent_passes(factor):
    assert scaled_current(factor) < 20


def test_agreement_finds_the_largest_difference_in_either_place():
    base = 100.0 * 0.8 ** np.arange(20)
    early, late = base.copy(), base.copy()
    early[2] += 30
    late[15] += 30
    assert compare.model_error_pct(base, early) == pytest.approx(30)
    assert compare.model_error_pct(base, late) == pytest.approx(30)
    assert compare.model_error_pct(early, base) == pytest.approx(30)


@pytest.mark.parametrize("measured, predicted", [
    (np.ones(5), np.ones(5)),
    (np.zeros(20), np.ones(20)),
    (np.r_[1.0, np.nan, np.ones(18)], np.ones(20)),
    (np.ones((4, 5)), np.ones(20)),
])
def test_garbled_responses_fail(measured, predicted):
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(measured, predicted)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameters_survive_a_round_trip(tmp_path):
    params = linear_params()
    params.generated_by = "test"
    path = tmp_path / "tt.json"
    params.save(path)
    again = LoopParams.load(path)
    assert again.delay == pytest.approx(params.delay)
    assert again.c_lf == params.c_lf
    assert again.generated_by == "test"


@pytest.mark.parametrize("name", ["c_lf", "delay", "vhi"])
def test_file_without_a_field_fails(tmp_path, name):
    data = linear_params().to_dict()
    del data[name]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match=name):
        LoopParams.load(path)


def test_non_monotonic_delay_table_fails():
    data = linear_params().to_dict()
    data["delay"][4][1] = data["delay"][4][0] * 1.01
    with pytest.raises(ParamsError, match="fall"):
        LoopParams.from_dict(data)


@pytest.mark.parametrize("edit", [
    lambda d: d.update(delay=d["delay"][:7]),
    lambda d: d.update(vctrl_grid=[0.2, 0.3, 0.25]),
    lambda d: d.update(i_dn=-1e-6),
    lambda d: d.update(c_lf="1p"),
    lambda d: d.update(colour="red"),
])
def test_garbled_parameters_fail(edit):
    data = linear_params().to_dict()
    edit(data)
    with pytest.raises(ParamsError):
        LoopParams.from_dict(data)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ParamsError):
        LoopParams.load(path)


def test_committed_typical_parameters_load():
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "model" / "corners" / "tt.json"
    params = LoopParams.load(path)
    assert params.corner == "tt"
    assert "tools/corner_params.py" in params.generated_by
