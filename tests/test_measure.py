# ==============================================================================
# test_measure.py : edge, delay, settling and power measurements
# ==============================================================================
import numpy as np
import pytest

from phasemult import measure


def square(period, delay, stop, high=0.7, step=1e-12, edge=20e-12):
    """Trapezoid clock with its first rising edge centred at delay."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - delay + edge / 2, period)
    v = np.clip(phase / edge, 0, 1) * (phase < period / 2)
    falling = (phase >= period / 2) & (phase < period / 2 + edge)
    v = np.where(falling, 1 - (phase - period / 2) / edge, v)
    return t, high * v


# ------------------------------------------------------------------------------
# Crossings and delays
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_of_a_clock():
    t, v = square(1e-9, 0.3e-9, 5e-9)
    rise = measure.crossings(t, v, 0.35)
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise == pytest.approx(0.3e-9 + 1e-9 * np.arange(5), abs=0.5e-12)
    assert fall == pytest.approx(0.8e-9 + 1e-9 * np.arange(5), abs=0.5e-12)


def test_delays_pair_each_start_with_the_next_stop():
    assert measure.delays([1.0, 3.0], [0.5, 1.4, 3.9]) == pytest.approx([0.4, 0.9])


def test_lag_sign_follows_the_later_edge():
    reference = np.array([0.0, 10.0, 20.0])
    assert measure.lag(reference, reference + 2.0, 10.0) == pytest.approx([2.0] * 3)
    assert measure.lag(reference, reference - 3.0, 10.0) == pytest.approx([-3.0] * 3)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_allows_a_static_offset():
    errors = 3.0 + 50.0 * 0.5 ** np.arange(30)
    index = measure.settled_index(errors, 1.0, 16)
    assert index == 6
    assert measure.settled_index(errors, 1.0, 16) == measure.settled_index(errors - 6.0, 1.0, 16)


def test_settling_that_never_comes():
    errors = 20.0 * np.cos(np.pi * np.arange(40))
    assert measure.settled_index(errors, 1.0, 16) is None
    with pytest.raises(measure.MeasureError):
        measure.settled_index(errors, 1.0, 0)


# ------------------------------------------------------------------------------
# Counting and power
# ------------------------------------------------------------------------------

def test_count_between_is_half_open():
    assert measure.count_between([1.0, 2.0, 3.0, 4.0], 2.0, 4.0) == 2


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / 1e-9)
    assert measure.average_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, current, 0.7, 5e-9, 11e-9)
