# ==============================================================================
# test_sampler.py : sampling instant of the tap sampler bench
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
CELL = ROOT / "cells" / "tapsamp.sp"
FLIP_FLOP = ROOT / "cells" / "tapsamp_ff.sp"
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


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def cell_lines(path=CELL):
    """Instance lines of a cell with continuations joined and comments dropped."""
    text = path.read_text().replace("\n+", " ")
    lines = [line.split("$")[0].strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def test_ports_are_unchanged():
    header = next(line for line in cell_lines() if line.startswith(".subckt"))
    taps = [f"tap{k}" for k in range(14)]
    samples = [f"q{k}" for k in range(1, 14)]
    assert header.split()[1:] == ["tapsamp", *taps, *samples, "vdd", "vss"]


def test_every_tap_drives_one_buffer_input_alone():
    for k in range(14):
        users = [line.split() for line in cell_lines()
                 if f"tap{k}" in line.split() and not line.startswith(".subckt")]
        assert len(users) == 1, f"tap{k}"
        fields = users[0]
        assert fields[0].startswith("X") and fields[-1] == "BUFx2_ASAP7_75t_R"
        assert fields[3] == f"tap{k}"


def test_every_bit_has_one_flip_flop_on_the_shared_clock():
    bits = [line.split() for line in cell_lines() if line.split()[-1] == "tapsamp_ff"]
    assert [fields[1:-1] for fields in bits] == [
        [f"data{k}", "clock", "clock_b", f"q{k}", "vdd", "vss"] for k in range(1, 14)]


def test_flip_flop_ports():
    header = next(line for line in cell_lines(FLIP_FLOP) if line.startswith(".subckt"))
    assert header.split()[1:] == ["tapsamp_ff", "data", "clock", "clock_b", "q", "vdd", "vss"]


@pytest.mark.parametrize("path", [CELL, FLIP_FLOP], ids=["tapsamp", "tapsamp_ff"])
def test_own_finfets_carry_their_mismatch(path):
    devices = [line for line in cell_lines(path) if line.startswith("N")]
    assert devices
    for line in devices:
        nfin = re.search(r"nfin=(\d+)", line).group(1)
        assert f"delvtrand={{dvt({nfin})}}" in line, line


@pytest.mark.parametrize("path", [CELL, FLIP_FLOP], ids=["tapsamp", "tapsamp_ff"])
def test_no_multiplier_on_any_instance(path):
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in cell_lines(path))


@pytest.mark.parametrize("node", ["m", "mi", "s"])
def test_latch_nodes_carry_capacitance(node):
    caps = {line.split()[1] for line in cell_lines(FLIP_FLOP)
            if line.startswith("C") and not line.startswith("Cw_")}
    assert node in caps
