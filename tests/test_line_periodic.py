# ==============================================================================
# test_line_periodic.py : periodic line delay from the line bench's waveforms
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from phasemult import decks, measure

BENCH = Path(__file__).resolve().parents[1] / "bench"
spec = importlib.util.spec_from_file_location("line_bench", BENCH / "line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)

VDD = 0.7
STEP = 1e-12


def pulses(time, rises, width, edge=20e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1)
        wave -= np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * wave


def run(delays, period, switches, stage0=40e-12, stage12=110e-12, start=1e-9, tail=None):
    """Waveforms of a run whose k-th edge crosses the line in delays[k]."""
    entries = start + period * np.arange(len(delays))
    exits = entries + np.asarray(delays)
    stop = exits[-1] + (tail if tail is not None else period / 4)
    time = np.arange(0, stop, STEP)
    seg = np.zeros_like(time)
    for moment in switches:
        seg += np.clip((time - moment) / 100e-12, 0, 1)
    width = period / 2
    return (time, pulses(time, entries - stage0, width), pulses(time, entries, width),
            pulses(time, exits - stage12, width), pulses(time, exits, width), seg)


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def test_plan_steps_vctrl_once_a_level():
    segments = line.plan([0, 1, 2], [0.33, 0.2])
    assert segments == [(0, 0.33), (1, 0.33), (2, 0.33), (2, 0.2), (1, 0.2), (0, 0.2)]


def test_start_and_vctrl_steps_run_twice():
    steps, report = line.with_settling([(0, 0.33), (1, 0.33), (1, 0.2), (0, 0.2)])
    assert steps == [(0, 0.33), (0, 0.33), (1, 0.33), (1, 0.2), (1, 0.2), (0, 0.2)]
    assert report == [False, True, True, False, True, True]


def test_deck_holds_a_flip_flop_a_segment_and_stops_after_the_last():
    deck = decks.line_deck([(0, 0.33), (0, 0.2), (1, 0.2)], VDD, "t", 4, 50e-9)
    assert deck.count("seq_later") == 4
    assert "div_factor=4" in deck
    assert "stop when v(step3) > 0.5" in deck
    assert "Bvctrl vctrl 0 V = 0.330000*v(step0) + 0.200000*v(step1) + 0.200000*v(step2)" in deck
    assert "Bband0 band0 0 V = 0.700000*v(step2)" in deck
    assert "Bband1 band1 0 V = 0" in deck
    for k in range(decks.TAPS):
        assert f"xsample{k} 0 vdd tap{k} sample{k} BUFx2_ASAP7_75t_R" in deck
        assert f"Cph{k} ph{k} 0 4f" in deck
    assert "xring 0 vdd hold ph5 ref_src NOR2xp33_ASAP7_75t_R" in deck


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def test_edges_pair_by_count_when_the_line_holds_two():
    start = np.array([1.0, 1.8, 2.6, 3.4]) * 1e-9
    stop = start[:3] + 1.0e-9
    assert line.edge_delays(start, stop) == pytest.approx([1.0e-9] * 3)


@pytest.mark.parametrize("start, stop", [
    ([1.0, 2.0, 3.0, 4.0], [2.1, 3.1]),
    ([1.0, 2.0], [2.1, 3.1, 4.1]),
    ([1.0, 2.0], []),
    ([2.0, 3.0], [1.5, 2.5]),
])
def test_edges_that_do_not_pair_fail(start, stop):
    with pytest.raises(measure.MeasureError):
        line.edge_delays(np.array(start) * 1e-9, np.array(stop) * 1e-9)


@pytest.mark.parametrize("delays, value", [([1.000e-9, 1.0015e-9], 1.0015e-9),
                                           ([1.0015e-9, 1.000e-9], 1.000e-9)])
def test_settled_takes_the_last_edge(delays, value):
    assert line.settled(delays) == pytest.approx(value)


@pytest.mark.parametrize("delays", [[1.000e-9, 1.003e-9], [1.003e-9, 1.000e-9], [1e-9]])
def test_moving_or_lone_delay_fails(delays):
    with pytest.raises(measure.MeasureError):
        line.settled(delays)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

SEGMENTS = [(0, 0.33), (0, 0.2)]


def test_segments_of_a_known_run():
    # The first edge of each segment is slower, as from a line at rest.
    delays = [1.05e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.58e-9, 1.5e-9, 1.5e-9, 1.5e-9]
    period = 1.7e-9
    switch = 1e-9 + 3 * period + 1.0e-9 + 10e-12
    waves = run(delays, period, [switch], tail=2e-9)
    points = line.segment_figures(*waves, VDD / 2, SEGMENTS)
    assert [(p["band"], p["vctrl"]) for p in points] == SEGMENTS
    assert points[0]["line_ps"] == pytest.approx(1000, abs=0.5)
    assert points[1]["line_ps"] == pytest.approx(1500, abs=0.5)
    assert points[0]["stage0_ps"] == pytest.approx(40, abs=0.5)
    assert points[0]["stage12_ps"] == pytest.approx(110, abs=0.5)
    assert points[1]["period_ps"] == pytest.approx(1700, abs=0.5)
    assert points[1]["edges_ps"] == pytest.approx([1580, 1500, 1500, 1500], abs=0.5)


def test_edge_across_a_step_is_left_out():
    delays = [1.0e-9] * 4 + [1.2e-9, 1.5e-9, 1.5e-9, 1.5e-9]
    period = 1.7e-9
    switch = 1e-9 + 4 * period + 0.5e-9
    waves = run(delays, period, [switch], tail=2e-9)
    points = line.segment_figures(*waves, VDD / 2, SEGMENTS)
    assert points[1]["edges_ps"] == pytest.approx([1500] * 3, abs=0.5)
    assert points[1]["line_ps"] == pytest.approx(1500, abs=0.5)


def test_unsettled_segment_fails():
    delays = [1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.5e-9, 1.52e-9, 1.54e-9, 1.56e-9]
    period = 1.7e-9
    waves = run(delays, period, [1e-9 + 3 * period + 1.0e-9 + 10e-12], tail=2e-9)
    with pytest.raises(measure.MeasureError, match="band 0 at 0.2000"):
        line.segment_figures(*waves, VDD / 2, SEGMENTS)


def test_segment_without_edges_fails():
    waves = run([1.0e-9] * 4, 1.1e-9, [])
    with pytest.raises(measure.MeasureError, match="segment 1"):
        line.segment_figures(*waves, VDD / 2, SEGMENTS)


def test_first_edge_slower_than_the_period_pairs_by_count():
    delays = [1.15e-9, 1.0e-9, 1.0e-9, 1.0e-9]
    waves = run(delays, 1.1e-9, [])
    points = line.segment_figures(*waves, VDD / 2, SEGMENTS[:1])
    assert points[0]["edges_ps"] == pytest.approx([1150, 1000, 1000, 1000], abs=0.5)


def test_lost_pulse_fails():
    time, ref, tap0, tap11, tap12, seg = run([1.0e-9] * 5, 1.7e-9, [])
    lost = (time > 1e-9 + 1.7e-9 + 0.95e-9) & (time < 1e-9 + 1.7e-9 + 1.0e-9 + 0.86e-9)
    tap12[lost] = 0
    tap11[lost] = 0
    with pytest.raises(measure.MeasureError):
        line.segment_figures(time, ref, tap0, tap11, tap12, seg, VDD / 2, SEGMENTS[:1])


def test_skipped_segment_and_early_edges_are_left_out():
    delays = [0.5e-9, 0.9e-9, 0.95e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9]
    period = 1.1e-9
    switch = 1e-9 + 2 * period + 0.95e-9 + 10e-12
    time, ref, tap0, tap11, tap12, seg = run(delays, period, [switch], tail=2e-9)
    points = line.segment_figures(time, ref, tap0, tap11, tap12, seg, VDD / 2, SEGMENTS,
                                  after=1.6e-9, report=[False, True])
    assert len(points) == 1
    assert points[0]["vctrl"] == 0.2
    assert points[0]["line_ps"] == pytest.approx(1000, abs=0.5)


def test_dead_line_fails():
    time, ref, tap0, tap11, tap12, seg = run([1.0e-9] * 4, 1.1e-9, [])
    with pytest.raises(measure.MeasureError):
        line.segment_figures(time, ref, tap0, tap11, np.zeros_like(time), seg, VDD / 2,
                             SEGMENTS[:1])


def test_garbled_waveform_fails():
    time, ref, tap0, tap11, tap12, seg = run([1.0e-9] * 4, 1.1e-9, [])
    tap12[100] = np.nan
    with pytest.raises(measure.MeasureError):
        line.segment_figures(time, ref, tap0, tap11, tap12, seg, VDD / 2, SEGMENTS[:1])


def test_edge_paired_with_another_entry_fails():
    waves = run([0.2e-9] * 4, 1.0e-9, [])
    with pytest.raises(measure.MeasureError, match="paired"):
        line.segment_figures(*waves, VDD / 2, SEGMENTS[:1])
