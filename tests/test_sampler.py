# ==============================================================================
# test_sampler.py : sampling instant of the tap sampler bench
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
spec = importlib.util.spec_from_file_location("sampler", BENCH / "sampler.py")
sampler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler)

SKEWS = np.linspace(-60e-12, 60e-12, 13)


# ------------------------------------------------------------------------------
# Instant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("true_instant", [-25e-12, 32e-12])
def test_rising_instant_lies_between_grid_points(true_instant):
    bits = (SKEWS < true_instant).astype(int)
    found = sampler.instant(SKEWS, bits, rising=True)
    assert abs(found - true_instant) <= 5e-12
    assert np.sign(found) == np.sign(true_instant)


@pytest.mark.parametrize("true_instant", [-25e-12, 32e-12])
def test_falling_instant_reads_inverted_bits(true_instant):
    bits = (SKEWS >= true_instant).astype(int)
    assert abs(sampler.instant(SKEWS, bits, rising=False) - true_instant) <= 5e-12


def test_swapped_edge_is_refused():
    bits = (SKEWS < 10e-12).astype(int)
    with pytest.raises(ValueError):
        sampler.instant(SKEWS, bits, rising=False)


@pytest.mark.parametrize("bits", [[1] * 13, [0] * 13, [1, 1, 0, 1] + [0] * 9])
def test_no_single_change_fails(bits):
    with pytest.raises(ValueError):
        sampler.instant(SKEWS, bits, rising=True)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        sampler.instant(SKEWS, [1, 0], rising=True)


# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------

def test_levels_read_as_bits():
    figures = {f"r{k}": (0.7 if k < 5 else 0.0) for k in range(1, 14)}
    assert sampler.read_bits(figures, "r", 0.7) == [1] * 4 + [0] * 9


def test_missing_measure_fails():
    figures = {f"r{k}": 0.7 for k in range(1, 13)}
    with pytest.raises(sampler.spice.SpiceError):
        sampler.read_bits(figures, "r", 0.7)


def test_mid_rail_level_fails():
    figures = {f"r{k}": 0.7 for k in range(1, 14)}
    figures["r7"] = 0.35
    with pytest.raises(sampler.spice.SpiceError):
        sampler.read_bits(figures, "r", 0.7)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_places_each_skew_on_its_tap():
    skews = np.arange(13) * 1e-12
    deck = sampler.skew_deck(skews, 0.7, 100e-12, "test")
    line = next(text for text in deck.splitlines() if text.startswith("Vtap5 "))
    assert "src5 0 pwl" in line
    first_edge = sampler.RISE_EDGE + skews[4]
    assert f"{first_edge - 50e-12:.5e} 0.0000" in line
    assert f"{first_edge + 50e-12:.5e} 0.7000" in line


def test_deck_needs_thirteen_skews():
    with pytest.raises(ValueError):
        sampler.skew_deck(np.zeros(12), 0.7, 100e-12, "test")
