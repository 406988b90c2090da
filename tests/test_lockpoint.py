# ==============================================================================
# test_lockpoint.py : settled line and secant of the lock-point search
# ==============================================================================

import numpy as np
import pytest

import benches
from phasemult import measure

lockpoint = benches.load("lockpoint")

PERIOD = 1 / 667e6


# ------------------------------------------------------------------------------
# Settled line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [6e-12, -6e-12])
def test_geometric_passes_extrapolate_exactly(gap):
    settled = 1.4979e-9
    passes = [settled - gap * 0.25 ** n for n in (1, 2, 3)]
    assert lockpoint.settled_length(passes) == pytest.approx(settled, abs=1e-16)


def test_equal_passes_give_the_last():
    assert lockpoint.settled_length([1.5e-9, 1.5e-9, 1.5e-9]) == 1.5e-9


def test_passes_that_swing_give_the_last():
    passes = [1.49e-9, 1.51e-9, 1.495e-9]
    assert lockpoint.settled_length(passes) == 1.495e-9


@pytest.mark.parametrize("passes", [[1.5e-9, 1.5e-9], [1.5e-9, np.nan, 1.5e-9]])
def test_garbled_passes_fail(passes):
    with pytest.raises(measure.MeasureError):
        lockpoint.settled_length(passes)


def test_pass_lengths_pair_each_tap0_edge_with_tap12():
    first = 0.2e-9
    lengths = [1.49e-9, 1.495e-9, 1.497e-9, 1.4975e-9]
    tap0 = first + 0.16e-9 + PERIOD * np.arange(4)
    tap12 = tap0 + np.array(lengths)
    out = lockpoint.pass_lengths(tap0, tap12, PERIOD, first, passes=(1, 2, 3))
    assert out == pytest.approx(lengths[1:], abs=1e-18)


def test_pass_without_tap12_fails():
    first = 0.2e-9
    tap0 = first + 0.16e-9 + PERIOD * np.arange(4)
    tap12 = tap0[:2] + PERIOD
    with pytest.raises(measure.MeasureError):
        lockpoint.pass_lengths(tap0, tap12, PERIOD, first, passes=(1, 2, 3))


# ------------------------------------------------------------------------------
# Secant
# ------------------------------------------------------------------------------

def linear(vctrl):
    """A line whose delay falls as one over a current that rises straight with vctrl."""
    return 1.5e-9 / (1 + 3.0 * (vctrl - 0.297))


@pytest.mark.parametrize("order", [(0.33, 0.30), (0.30, 0.33)])
def test_secant_lands_on_the_period(order):
    points = [(v, linear(v)) for v in order]
    vctrl, slope = lockpoint.next_vctrl(points, 1.5e-9, 0.2, 0.33)
    assert vctrl == pytest.approx(0.297, abs=1e-9)
    assert slope == pytest.approx((linear(0.33) - linear(0.30)) / 0.03, rel=1e-9)


def test_secant_uses_the_two_points_nearest_the_period():
    points = [(0.20, 2.5e-9), (0.33, linear(0.33)), (0.30, linear(0.30))]
    vctrl, _ = lockpoint.next_vctrl(points, 1.5e-9, 0.2, 0.33)
    assert vctrl == pytest.approx(0.297, abs=1e-9)


def test_secant_stays_in_the_window():
    points = [(0.32, linear(0.32)), (0.33, linear(0.33))]
    vctrl, _ = lockpoint.next_vctrl(points, 1.7e-9, 0.31, 0.33)
    assert vctrl == 0.31


def test_rising_delay_fails():
    with pytest.raises(ValueError):
        lockpoint.next_vctrl([(0.30, 1.4e-9), (0.31, 1.5e-9)], 1.5e-9, 0.2, 0.33)


def test_first_edge_start_drops_the_foreign_nets():
    solution = {"ph12": 0.0, "phb13": 0.7, "hold": 0.7, "tap3": 0.0, "xtap12.mid": 0.7,
                "ph1": 0.0}
    assert lockpoint.periodic_start(solution) == {"tap3": 0.0, "xtap12.mid": 0.7, "ph1": 0.0}
