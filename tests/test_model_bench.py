# ==============================================================================
# test_model_bench.py : measurements of the model bench
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import coldstart, loop
from model.params import BANDS, LoopParams
from phasemult import measure

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model")

PERIOD = 1 / 667e6


# ------------------------------------------------------------------------------
# Loop filter value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("{1p*cspread}", 1.2e-12),
    ("100f", 1e-13),
    ("{2*500f*cspread}", 1.2e-12),
    ("{1.5e-12/cspread}", 1.25e-12),
    ("2.2pF", 2.2e-12),
])
def test_spice_values(text, value):
    assert bench.spice_value(text, {"cspread": 1.2}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{1p*rspread}", "{1p**2}", "{__import__('os')}", "{1p*}"])
def test_unreadable_values_fail(text):
    with pytest.raises(ValueError):
        bench.spice_value(text, {"cspread": 1.2})


FILTER = """\
.subckt lf vctrl preset vhi vdd vss
Clf   vctrl vss {1p*cspread}
Cpar  vctrl vdd 50f
Cw    preset_b vss {cw}
Nsw   vctrl preset vhi vss nmos_rvt l=20n nfin=8
.ends lf
"""


def test_filter_capacitance_sums_the_vctrl_capacitors():
    value = bench.filter_capacitance("* cells\n" + FILTER, {"cspread": 0.8, "cw": 0.15e-15})
    assert value == pytest.approx(0.8e-12 + 50e-15)


def test_filter_of_the_project():
    text = (ROOT / "cells" / "lf.sp").read_text()
    assert bench.filter_capacitance(text, {"cspread": 1.2, "cw": 0.15e-15}) > 0.5e-12


@pytest.mark.parametrize("text", [
    "* no filter here\n",
    FILTER.replace("Clf   vctrl vss {1p*cspread}\n", "").replace("Cpar  vctrl vdd 50f\n", ""),
    FILTER.replace("vdd vss\n", "vss vdd\n", 1),
])
def test_filter_without_its_capacitor_fails(text):
    with pytest.raises(ValueError):
        bench.filter_capacitance(text, {"cspread": 1.0, "cw": 0.15e-15})


# ------------------------------------------------------------------------------
# PFD overlap
# ------------------------------------------------------------------------------

def pulse(time, rise, fall, edge=10e-12, high=0.7):
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    return high * (up - down)


TIME = np.arange(0, 2e-9, 1e-12)


@pytest.mark.parametrize("up, dn", [((1.20e-9, 1.33e-9), (1.23e-9, 1.36e-9)),
                                    ((1.23e-9, 1.36e-9), (1.20e-9, 1.33e-9))])
def test_overlap_of_staggered_pulses(up, dn):
    first = (0.4e-9, 0.5e-9)
    waves = [pulse(TIME, *first) + pulse(TIME, *edges) for edges in (up, dn)]
    overlap = bench.overlap_from(TIME, *waves, 0.35, 1.1e-9, 0.8e-9)
    assert overlap == pytest.approx(100e-12, abs=0.5e-12)


def test_missing_pulse_fails():
    up = pulse(TIME, 1.2e-9, 1.3e-9)
    with pytest.raises(measure.MeasureError):
        bench.overlap_from(TIME, up, np.zeros_like(TIME), 0.35, 1.1e-9, 0.8e-9)


def test_pulses_that_never_meet_fail():
    up = pulse(TIME, 1.2e-9, 1.3e-9)
    dn = pulse(TIME, 1.4e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        bench.overlap_from(TIME, up, dn, 0.35, 1.1e-9, 0.8e-9)


# ------------------------------------------------------------------------------
# Band selection and delay table
# ------------------------------------------------------------------------------

FAST = np.array([0.89, 1.13, 1.44, 1.77, 2.12, 2.48, 2.84, 3.21]) * 1e-9


def climb(fast, period):
    """The band search as the logic runs it, band 0 upward."""
    for band, delay in enumerate(fast):
        if not bench.reads_short(delay, period):
            return band - 1
    return BANDS - 1


@pytest.mark.parametrize("selected", [2, 5])
def test_table_keeps_the_simulated_delays(selected):
    curve = FAST[selected] * np.array([1.48, 1.2, 1.0])
    table = bench.fill_table(curve, selected, FAST)
    assert table.shape == (BANDS, 3)
    assert table[:, -1] == pytest.approx(FAST)
    assert table[selected] == pytest.approx(curve)
    assert np.all(np.diff(table, axis=1) < 0)


@pytest.mark.parametrize("selected", [0, 7])
def test_table_takes_the_selected_shape(selected):
    curve = FAST[selected] * np.array([1.5, 1.2, 1.0])
    table = bench.fill_table(curve, selected, FAST)
    other = 7 - selected
    assert table[other] == pytest.approx(FAST[other] * np.array([1.5, 1.2, 1.0]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def synthetic_params():
    grid = np.array([0.20, 0.265, 0.33])
    curve = FAST[2] * np.array([1.48, 1.2, 1.0])
    table = bench.fill_table(curve, 2, FAST)
    return LoopParams(corner="tt", vlo=0.2, vhi=0.33, vctrl_grid=grid, delay=table,
                      i_up=33e-6, i_dn=33e-6, overlap=110e-12, c_lf=1e-12)


def test_figures_of_a_known_loop():
    params = synthetic_params()
    result = bench.figures(params)
    assert result["band"] == 2
    lock = loop.lock_vctrl(params, 2, PERIOD)
    assert result["vlock_v"] == pytest.approx(lock)
    assert result["kdl_ps_per_mv"] == pytest.approx(params.line_gain(lock, 2) * 1e9)
    assert result["g"] == pytest.approx(params.line_gain(lock, 2) * 33e-6 / 1e-12)
    assert result["bw_lock_mhz"] == pytest.approx(
        loop.bandwidth_from_gain(result["g"], PERIOD) / 1e6, rel=1e-9)
    assert result["cold_start_us"][0] > result["cold_start_us"][1] > 0


def test_bandwidth_at_the_window_ends_is_the_locked_part():
    params = synthetic_params()
    result = bench.figures(params)
    assert params.line_delay(params.vlo, 2) > 1.4 * PERIOD
    for vctrl, value in zip((params.vlo, params.vhi), result["bw_mhz"]):
        line = params.line_delay(vctrl, 2)
        g = params.line_gain(vctrl, 2) * PERIOD / line * 33e-6 / 1e-12
        assert value == pytest.approx(loop.bandwidth_from_gain(g, PERIOD) / 1e6, rel=1e-9)


def test_reference_slower_than_every_band_has_no_bandwidth():
    with pytest.raises(loop.LoopError, match="no lock point"):
        bench.loop_bandwidths(synthetic_params(), 1.1 * FAST[7] * 1.48)


def test_report_prints_each_bandwidth(capsys):
    params = synthetic_params()
    bench.report(params, bench.figures(params))
    printed = {}
    for text in capsys.readouterr().out.splitlines():
        name, value = text.split(" = ")
        printed.setdefault(name, []).append(float(value))
    assert len(printed["bw_mhz"]) == 2 and len(printed["cold_start_us"]) == 2
    assert len(printed["bw_lock_mhz"]) == 1
    assert {"vlo_v", "vhi_v", "band", "vlock_v", "kdl_ps_per_mv", "iup_ua", "idn_ua",
            "overlap_ps", "clf_pf", "g"} <= set(printed)


# ------------------------------------------------------------------------------
# Measurement for one reference
# ------------------------------------------------------------------------------

class FakeContext:
    corner = "tt"
    values = {"wire_scale": 1, "cspread": 1.0}

    class netlist:
        @staticmethod
        def read_text():
            return ".subckt lf vctrl preset vhi vdd vss\nClf vctrl vss {1p*cspread}\n.ends lf\n"

    def child(self, name):
        return self


def fake_line(calls):
    def line_delay(context, band, vctrl):
        calls.append((band, round(vctrl, 4)))
        return FAST[band] * (1 + 3.7 * (0.33 - vctrl))
    return line_delay


@pytest.fixture
def fake_blocks(monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "line_delay", fake_line(calls))
    monkeypatch.setattr(bench.line, "window", lambda context: (0.2, 0.33))
    monkeypatch.setattr(bench, "pump_currents",
                        lambda context, levels: (np.full(3, 39e-6), np.full(3, 39e-6)))
    monkeypatch.setattr(bench, "pfd_overlap", lambda context, vctrl: 60e-12)
    monkeypatch.setattr(bench, "pump_gain", lambda context, vctrl: {"gain": PUMP_GAIN})
    monkeypatch.setattr(bench, "periodic_share",
                        lambda context, band, vctrl, first_edge: PERIODIC_SHARE)
    return calls


PERIODIC_SHARE = 0.96
PUMP_GAIN = 1.25 * 39e-6


def probed_at_vhi(calls):
    return sorted({band for band, vctrl in calls if vctrl == 0.33})


def test_search_only_probes_the_pair_around_the_reference(fake_blocks):
    params = bench.measure(FakeContext(), 667e6, search_only=True)
    assert probed_at_vhi(fake_blocks) == [2, 3]
    assert (7, 0.2) not in fake_blocks
    assert params.measured[[2, 3], -1].all()
    assert not params.measured[[0, 1, 4, 5, 6, 7], -1].any()
    step = FAST[3] - FAST[2]
    assert params.delay[4:, -1] == pytest.approx(FAST[3] + step * np.arange(1, 5))
    assert params.delay[:2, -1] == pytest.approx(FAST[2] - step * np.array([2, 1]))


def test_full_measure_settles_both_searches(fake_blocks):
    params = bench.measure(FakeContext(), 667e6)
    assert probed_at_vhi(fake_blocks) == [2, 3, 5, 6]
    assert (7, 0.2) not in fake_blocks
    result = bench.figures(params)
    assert result["band"] == 2
    assert coldstart.search_band(params, 1 / 400e6) == (5, 7)


def test_known_delays_are_not_simulated_again(fake_blocks):
    known = {(2, "vhi"): FAST[2], (3, "vhi"): FAST[3]}
    bench.measure(FakeContext(), 667e6, known=known, search_only=True)
    assert probed_at_vhi(fake_blocks) == []
    assert sorted(fake_blocks) == [(2, 0.2), (2, 0.2433), (2, 0.2867)]


# ------------------------------------------------------------------------------
# Band search on simulated bands
# ------------------------------------------------------------------------------

def searched(delays, period):
    calls = []
    fast = {}

    class Context:
        pass

    def line_delay(context, band, vctrl):
        calls.append(band)
        return delays[band]

    original = bench.line_delay
    bench.line_delay = line_delay
    try:
        band = bench.band_search(Context(), period, 0.33, fast)
    finally:
        bench.line_delay = original
    return band, calls


@pytest.mark.parametrize("period", [PERIOD, 1 / 400e6, 1.2e-9, 1.0e-9, 0.95e-9, 2.9e-9, 3.3e-9])
def test_search_agrees_with_the_climb_from_band_0(period):
    band, calls = searched(FAST, period)
    assert band == climb(FAST, period)
    assert len(calls) <= 4
    assert band in calls
    if band < BANDS - 1:
        assert band + 1 in calls


def test_search_slower_than_every_band_keeps_band_7():
    band, calls = searched(FAST, 5e-9)
    assert band == BANDS - 1 and BANDS - 1 in calls


def test_search_faster_than_band_0_fails():
    with pytest.raises(Exception, match="band 0"):
        searched(FAST, 0.8e-9)


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_band_that_reads_short_above_a_long_one_fails(order):
    fast = {order[0]: 1.6e-9, order[1]: 1.4e-9}
    if order[0] < order[1]:
        with pytest.raises(Exception, match="reads short"):
            bench.bracket(fast, PERIOD)
    else:
        assert bench.bracket(fast, PERIOD) == (2, 3)


def test_column_interpolates_and_extends_the_simulated_bands():
    column = bench.fast_column({2: 1.4e-9, 3: 1.8e-9, 5: 2.4e-9})
    assert column == pytest.approx(np.array([0.6, 1.0, 1.4, 1.8, 2.1, 2.4, 2.7, 3.0]) * 1e-9)


@pytest.mark.parametrize("fast", [{2: 1.4e-9}, {2: 1.4e-9, 3: 1.3e-9}, {3: 1.0e-9, 4: 1.5e-9}])
def test_column_without_a_rising_pair_fails(fast):
    with pytest.raises(Exception):
        bench.fast_column(fast)


def test_selected_band_is_scaled_to_the_periodic_line(fake_blocks):
    params = bench.measure(FakeContext(), 667e6, search_only=True)
    band = climb(params.delay[:, -1] / np.where(np.arange(BANDS) == 2, PERIODIC_SHARE, 1.0),
                 PERIOD)
    assert band == 2
    assert params.delay[2, -1] == pytest.approx(FAST[2] * PERIODIC_SHARE)
    assert params.delay[2, 0] == pytest.approx(FAST[2] * (1 + 3.7 * 0.13) * PERIODIC_SHARE)
    assert params.delay[1, -1] == pytest.approx(2 * FAST[2] - FAST[3])


# ------------------------------------------------------------------------------
# Bandwidth over the pump seeds
# ------------------------------------------------------------------------------

def seed_pumps(monkeypatch, scales):
    """Seeds whose up and down currents are the nominal 39 uA scaled by scales[seed] at each end."""
    def points(scale_low, scale_high):
        return [bench.pumpseeds.PumpPoint(0.2, 39e-6 * scale_low, 39e-6 * scale_low),
                bench.pumpseeds.PumpPoint(0.33, 39e-6 * scale_high, 39e-6 * scale_high)]

    def seed_points(context, levels, jobs=1):
        assert levels == [0.2, 0.33]
        return points(1, 1), {seed: points(*scale) for seed, scale in scales.items()}
    monkeypatch.setattr(bench.pumpseeds, "seed_points", seed_points)


@pytest.mark.parametrize("scales", [{1: (0.8, 1.3), 2: (1.2, 0.9), 3: (1.0, 1.0)},
                                    {1: (1.2, 0.9), 2: (0.8, 1.3), 3: (1.0, 1.0)}])
def test_seed_bandwidths_scale_the_gain_at_each_end(fake_blocks, monkeypatch, capsys, scales):
    params = bench.measure(FakeContext(), 667e6)
    band = bench.figures(params)["band"]
    seed_pumps(monkeypatch, scales)
    seeds = bench.seed_bandwidths(FakeContext(), params, band)
    low = [seed for seed, scale in scales.items() if scale[0] == 0.8][0]
    high = [seed for seed, scale in scales.items() if scale[0] == 1.2][0]

    expected = [loop.locked_bandwidth(params, band, PERIOD, 0.2, 0.8),
                loop.locked_bandwidth(params, band, PERIOD, 0.2, 1.2),
                loop.locked_bandwidth(params, band, PERIOD, 0.33, 0.9),
                loop.locked_bandwidth(params, band, PERIOD, 0.33, 1.3)]
    assert [row["bw_mhz"] for row in seeds["rows"]] == pytest.approx(np.array(expected) / 1e6)
    assert [row["seed"] for row in seeds["rows"]] == [low, high, high, low]
    nominal = loop.locked_bandwidth(params, band, PERIOD, 0.2)
    assert expected[0] < nominal < expected[1]

    bench.seed_report(seeds)
    lines = capsys.readouterr().out.splitlines()
    printed = [float(line.split(" = ")[1]) for line in lines if line.startswith("bw_seeds_mhz")]
    assert printed == pytest.approx(np.array(expected) / 1e6, abs=1e-3)
    assert "pump_seed_min_vlo_pct = -20.000" in lines
    assert "pump_seed_max_vhi_pct = 30.000" in lines


def test_failed_seed_fails_the_bench(fake_blocks, monkeypatch):
    params = bench.measure(FakeContext(), 667e6)

    def seed_points(context, levels, jobs=1):
        raise bench.spice.SpiceError("no operating point")
    monkeypatch.setattr(bench.pumpseeds, "seed_points", seed_points)
    with pytest.raises(bench.spice.SpiceError):
        bench.seed_bandwidths(FakeContext(), params, 2)


# ------------------------------------------------------------------------------
# Pump gain near lock
# ------------------------------------------------------------------------------

def fake_charges(monkeypatch, charge, record=None):
    """net_charges of a pump whose charge per compare is charge(skew, previous) in fC."""
    def net_charges(context, name, vctrl, skews, mismatch=False, max_step=None):
        if record is not None:
            record.extend(skews)
        out, previous = [], 0.0
        for skew in skews:
            out.append(charge(skew, previous))
            previous = skew
        return np.array(out), ""
    monkeypatch.setattr(bench.transfer, "net_charges", net_charges)


def test_pump_gain_is_the_slope_near_the_zero(monkeypatch):
    # 48 uA with a third more within 3 ps of a zero at +0.4 ps
    fake_charges(monkeypatch, lambda skew, previous: 0.064 * (skew - 0.4))
    result = bench.pump_gain(FakeContext(), 0.3)
    assert result["gain"] == pytest.approx(64e-6)
    assert result["zero_ps"] == pytest.approx(0.4)


def test_pump_gain_keeps_the_second_compare_of_each_skew(monkeypatch):
    # Each compare carries 4% of the skew step from the one before it
    run = []
    fake_charges(monkeypatch, lambda skew, previous: 0.05 * skew + 0.002 * (previous - skew), run)
    result = bench.pump_gain(FakeContext(), 0.3)
    assert run == [skew for skew in bench.GAIN_SKEWS_PS for _ in range(bench.GAIN_REPEAT)]
    assert result["gain"] == pytest.approx(50e-6)


def test_pump_gain_without_a_zero_near_its_compares_fails(monkeypatch):
    fake_charges(monkeypatch, lambda skew, previous: 0.05 * (skew + 2.3))
    with pytest.raises(measure.MeasureError):
        bench.pump_gain(FakeContext(), 0.3)
    fake_charges(monkeypatch, lambda skew, previous: 0.05 * (skew - 5))
    with pytest.raises(measure.MeasureError):
        bench.pump_gain(FakeContext(), 0.3)


def test_pump_gain_sets_the_small_signal_gain(fake_blocks):
    params = bench.measure(FakeContext(), 667e6, search_only=True)
    assert params.pump_gain_ratio == pytest.approx(1.25)
    result = bench.figures(params)
    assert result["pump_gain_ua"] == pytest.approx(48.75)
    plain = LoopParams.from_dict({**params.to_dict(), "pump_gain_ratio": 1.0})
    band, lock = result["band"], result["vlock_v"]
    assert loop.gain(params, band, PERIOD, lock) == pytest.approx(
        1.25 * loop.gain(plain, band, PERIOD, lock))
