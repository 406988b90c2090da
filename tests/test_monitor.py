# ==============================================================================
# test_monitor.py : figures of the duty monitor bench
# ==============================================================================
from types import SimpleNamespace

import numpy as np
import pytest

from benches import load

monitor = load("monitor")
MonitorError = monitor.MonitorError

VDD = 0.7


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def square(duty, period, cycles, vdd=VDD, edge=10e-12, start=50e-12, step=0.5e-12):
    """Square wave with symmetric linear edges, rising at start + k * period."""
    time = np.arange(0, start + (cycles + 1) * period, step)
    volts = np.zeros_like(time)
    for cycle in range(cycles + 1):
        rise = start + cycle * period
        volts += np.clip((time - rise) / edge + 0.5, 0, 1)
        volts -= np.clip((time - rise - duty * period) / edge + 0.5, 0, 1)
    return time, vdd * volts


@pytest.mark.parametrize("duty", [0.46, 0.54])
def test_duty_and_mean_of_a_known_wave(duty):
    period = 1 / 2.4e9
    time, volts = square(duty, period, 8)
    measured, mean = monitor.duty_and_mean(time, volts, VDD, 0.0, 6 * period)
    assert measured == pytest.approx(duty, abs=1e-4)
    assert mean == pytest.approx(duty * VDD, abs=1e-4)


def test_duty_and_mean_with_too_few_edges_fails():
    period = 1 / 2.4e9
    time, volts = square(0.5, period, 4)
    with pytest.raises(MonitorError):
        monitor.duty_and_mean(time, volts, VDD, 0.0, 6 * period)


def test_duty_and_mean_of_the_wrong_period_fails():
    period = 1 / 2.4e9
    time, volts = square(0.5, period, 8)
    with pytest.raises(MonitorError):
        monitor.duty_and_mean(time, volts, VDD, 0.0, 3 * period)


def test_garbled_wave_fails():
    period = 1 / 2.4e9
    time, volts = square(0.5, period, 8)
    volts[len(volts) // 2] = np.nan
    with pytest.raises(Exception):
        monitor.duty_and_mean(time, volts, VDD, 0.0, 6 * period)


def test_averages_of_each_segment():
    segments, stop = monitor.x_segments([400e6], [0.43, 0.57])
    period = segments[0][1]
    time = np.arange(0, stop, 0.5e-12)
    out = np.zeros_like(time)
    for start, length, duty in segments:
        phase = time - start
        inside = (phase >= 0) & (phase < (monitor.SETTLE + 6) * length + 0.5 * length)
        high = np.mod(phase, length) < duty * length
        out[inside] = np.where(high[inside], VDD, 0.0)
    out = np.convolve(out, np.ones(20) / 20, mode="same")
    rows = monitor.averages(time, out, VDD - out, VDD, segments)
    for (duty, mean_out, mean_outb), (_, _, setting) in zip(rows, segments):
        assert duty == pytest.approx(setting, abs=2e-3)
        assert mean_out == pytest.approx(setting * VDD, abs=2e-3)
        assert mean_outb == pytest.approx((1 - setting) * VDD, abs=2e-3)
    assert period == pytest.approx(1 / 2.4e9)


def test_x_wave_is_low_for_the_duty_of_clk_out():
    segments, _ = monitor.x_segments([667e6], [0.43])
    points = np.array(monitor.x_wave(segments, VDD))
    time = np.linspace(points[0, 0], points[-1, 0], 200001)
    volts = np.interp(time, points[:, 0], points[:, 1])
    start, period, _ = segments[0]
    window = (time >= start) & (time < start + 6 * period)
    assert np.mean(volts[window] < VDD / 2) == pytest.approx(0.43, abs=2e-3)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisection_log(sel, turn, span=monitor.SPAN, steps=monitor.STEPS, high=VDD,
                  end=monitor.OFFSET_STOP):
    """Echo lines of a bisection around a comparator that turns at u = turn."""
    low_end, high_end = -span, span
    lines = []
    for _ in range(steps):
        u = (low_end + high_end) / 2
        fails = u > turn if sel else u < turn
        lines.append(f"bisect sel {sel} u {u:g} flag {high if fails else 2e-6:g} end {end:g}")
        if fails == (sel == 1):
            high_end = u
        else:
            low_end = u
    lines.append(f"bracket sel {sel} lo {low_end:g} hi {high_end:g}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sel", [0, 1])
@pytest.mark.parametrize("turn", [-0.0042, 0.0031])
def test_bisection_finds_the_turn(sel, turn):
    middle, width = monitor.bisection(bisection_log(sel, turn), sel, VDD)
    assert width == pytest.approx(2 * monitor.SPAN / 2 ** monitor.STEPS)
    assert abs(middle - turn) <= width / 2 + 1e-12


def test_bisection_reads_only_its_own_selection():
    text = bisection_log(0, -0.004) + bisection_log(1, 0.002)
    assert monitor.bisection(text, 0, VDD)[0] == pytest.approx(-0.004, abs=2e-4)
    assert monitor.bisection(text, 1, VDD)[0] == pytest.approx(0.002, abs=2e-4)


def test_bisection_with_a_swapped_sign_fails():
    # A comparator of the wrong sense walks the bracket to one end of the span.
    text = bisection_log(0, 0.003).replace("sel 0", "sel 1")
    with pytest.raises(MonitorError):
        monitor.bisection(text, 1, VDD)


def test_turn_outside_the_span_fails():
    with pytest.raises(MonitorError):
        monitor.bisection(bisection_log(0, 2 * monitor.SPAN), 0, VDD)


def test_flag_between_the_rails_fails():
    text = bisection_log(1, 0.001).replace(f"flag {VDD:g} ", "flag 0.35 ", 1)
    with pytest.raises(MonitorError):
        monitor.bisection(text, 1, VDD)


def test_step_that_ended_before_its_read_fails():
    with pytest.raises(MonitorError):
        monitor.bisection(bisection_log(0, 0.001, end=1.1e-14), 0, VDD)


def test_missing_bracket_fails():
    text = "\n".join(line for line in bisection_log(0, 0.001).splitlines()
                     if not line.startswith("bracket"))
    with pytest.raises(MonitorError):
        monitor.bisection(text, 0, VDD)


def test_bracket_that_disagrees_with_the_steps_fails():
    text = bisection_log(0, 0.001).replace("bracket sel 0 lo", "bracket sel 0 lo 0.0005 x")
    text = text.replace("lo 0.0005 x", "lo 0.0005 hi 0.0006 #")
    with pytest.raises(MonitorError):
        monitor.bisection(text.split(" #")[0] + "\n", 0, VDD)


def test_empty_log_fails():
    with pytest.raises(MonitorError):
        monitor.bisection("", 0, VDD)


# ------------------------------------------------------------------------------
# Trips
# ------------------------------------------------------------------------------

def ideal_rows(duties=(0.43, 0.50, 0.57)):
    return [(duty, duty * VDD, (1 - duty) * VDD) for duty in duties]


@pytest.mark.parametrize("sel, nominal", [(0, 0.46), (1, 0.54)])
def test_trip_of_an_ideal_detector(sel, nominal):
    assert monitor.trip(ideal_rows(), 0.46, 0.0, sel) == pytest.approx(nominal)


@pytest.mark.parametrize("sel, shifted", [(0, 0.45), (1, 0.55)])
def test_an_offset_of_one_percent_of_vdd_moves_the_trip_outward(sel, shifted):
    # A positive offset needs ref further above the average, so both trips move out.
    assert monitor.trip(ideal_rows(), 0.46, 0.01 * VDD, sel) == pytest.approx(shifted)


@pytest.mark.parametrize("sel, shifted", [(0, 0.47), (1, 0.53)])
def test_a_negative_offset_moves_the_trip_inward(sel, shifted):
    assert monitor.trip(ideal_rows(), 0.46, -0.01 * VDD, sel) == pytest.approx(shifted)


def test_trip_does_not_depend_on_the_order_of_the_rows():
    rows = ideal_rows()
    assert monitor.trip(rows[::-1], 0.46, 0.002, 0) == pytest.approx(
        monitor.trip(rows, 0.46, 0.002, 0))


def test_trip_outside_the_mapped_duties_fails():
    with pytest.raises(MonitorError):
        monitor.trip(ideal_rows((0.47, 0.50)), 0.46, 0.0, 0)


def test_trip_with_a_non_finite_row_fails():
    rows = ideal_rows()
    rows[1] = (0.5, np.nan, 0.35)
    with pytest.raises(MonitorError):
        monitor.trip(rows, 0.46, 0.0, 0)


def test_trip_with_one_row_fails():
    with pytest.raises(MonitorError):
        monitor.trip(ideal_rows((0.46,)), 0.46, 0.0, 0)


def test_setting_for_a_duty_between_the_mapped_ones():
    rows = [(setting + 0.002, 0, 0) for setting in monitor.MAP_DUTIES]
    assert monitor.setting_for(rows, 0.462) == pytest.approx(0.460)
    with pytest.raises(MonitorError):
        monitor.setting_for(rows, 0.40)


def test_means_at_a_duty():
    mean_out, mean_outb = monitor.means_at(ideal_rows(), 0.46)
    assert mean_out == pytest.approx(0.46 * VDD)
    assert mean_outb == pytest.approx(0.54 * VDD)
    with pytest.raises(MonitorError):
        monitor.means_at(ideal_rows(), 0.60)


# ------------------------------------------------------------------------------
# Chain flags and offsets
# ------------------------------------------------------------------------------

def test_settled_flag_reads_every_strobe():
    assert monitor.settled_flag([0.69, 0.70, 0.70], VDD) is True
    assert monitor.settled_flag([0.0, 0.001, 0.0], VDD) is False


@pytest.mark.parametrize("flags", [[0.7, 0.0, 0.7], [0.0, 0.0, 0.7], [0.7, 0.35, 0.7], [], [np.nan]])
def test_flag_that_changes_or_sits_between_the_rails_fails(flags):
    with pytest.raises(MonitorError):
        monitor.settled_flag(flags, VDD)


def test_flag_delay_from_the_middle_of_the_strobe_edge():
    time = np.linspace(0, 1e-9, 1001)
    flag = VDD * np.clip((time - 0.3e-9) / 20e-12, 0, 1)
    delay = monitor.flag_delay(time, flag, VDD, 0.2e-9)
    assert delay == pytest.approx(0.31e-9 - 0.2e-9 - monitor.STROBE_EDGE / 2, abs=1e-13)
    assert monitor.flag_delay(time, np.zeros_like(time), VDD, 0.2e-9) is None


def test_flag_delay_of_a_garbled_wave_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(Exception):
        monitor.flag_delay(time, np.full(11, np.nan), VDD, 0.2e-9)


LISTING = """\
     12 : n.xbuf.ns1_n s1 x vss vss nmos_lvt nfin=5 l=20n delvtrand=0.0012
     13 : n.xdet.xlo.ninp dp inp tail vss nmos_slvt nfin=256 delvtrand=-0.0008
     14 : n.xbias.nref nref nref vss vss nmos_lvt nfin=2 delvtrand=0.004
"""


def test_offsets_of_the_buffer_and_detector():
    found = monitor.offsets(LISTING)
    assert found == {"n.xbuf.ns1_n": 0.0012, "n.xdet.xlo.ninp": -0.0008}


def test_offsets_missing_from_the_log_fail():
    with pytest.raises(MonitorError):
        monitor.offsets("no listing here\n")


def test_different_offsets_fail():
    first = monitor.offsets(LISTING)
    second = dict(first, **{"n.xdet.xlo.ninp": 0.0008})
    monitor.same_offsets(first, dict(first), "same")
    with pytest.raises(MonitorError):
        monitor.same_offsets(first, second, "moved")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_offset_deck_bisects_both_selections_from_the_dc_point():
    levels = {0: (0.322, 0.378), 1: (0.378, 0.322)}
    text = monitor.offset_deck(VDD, levels, True)
    assert ".param mismatch = 1" in text
    assert text.count("bracket sel") == 2
    assert text.count("end $&finish") == 2
    assert "klu" not in text and "klu" in monitor.offset_deck(VDD, levels, True, klu=True)
    assert f"tran {monitor.FIRST_STEP:.1e} " in text
    assert "method=gear" in monitor.offset_deck(VDD, levels, True, method="gear")
    assert "uic" not in text
    assert "outbuf" not in text
    assert ".nodeset" in text


def test_decks_place_the_detector_before_the_buffer():
    mapping, _, _ = monitor.mapping_deck(VDD, True)
    start = {"avg_out": 0.32, "avg_outb": 0.38, "ref_lo": 0.322, "ref_hi": 0.322}
    chain, strobes, stop = monitor.chain_deck(VDD, 400e6, 0.46, 0, start)
    for text in (mapping, chain):
        assert text.index("xdet") < text.index("xbuf")
        assert "listing e" in text
    assert strobes.size == monitor.CHAIN_CYCLES
    assert stop > strobes[-1] + 0.45 / 400e6


def test_chain_deck_reads_the_selected_comparator():
    start = {"avg_out": 0.32, "avg_outb": 0.38, "ref_lo": 0.322, "ref_hi": 0.322}
    low, _, _ = monitor.chain_deck(VDD, 667e6, 0.46, 0, start)
    high, _, _ = monitor.chain_deck(VDD, 667e6, 0.54, 1, start)
    assert "v(xdet.ref_lo) v(xdet.avg_out)" in low
    assert "v(xdet.ref_hi) v(xdet.avg_outb)" in high


@pytest.mark.parametrize("holds, added", [(True, False), (False, True)])
def test_detector_file_is_included_only_when_the_netlist_lacks_it(tmp_path, holds, added):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dutydet a b\n.ends\n" if holds else ".subckt outbuf a\n.ends\n")
    text = monitor.with_detector(SimpleNamespace(netlist=netlist), "* title\nVdd vdd 0 0.7\n")
    assert text.startswith("* title\n")
    assert text.endswith("Vdd vdd 0 0.7\n")
    assert (str(monitor.DETECTOR) in text) == added


def test_every_transient_deck_can_drop_klu_for_its_retry():
    mapping, _, _ = monitor.mapping_deck(VDD, True)
    start = {"avg_out": 0.32, "avg_outb": 0.38, "ref_lo": 0.322, "ref_hi": 0.322}
    chain, _, _ = monitor.chain_deck(VDD, 400e6, 0.46, 0, start)
    for text in (mapping, chain):
        tries = monitor.spice.klu_then_default("deck", text, "trap", monitor.MAX_STEP)
        assert " klu" not in tries[1][1]
