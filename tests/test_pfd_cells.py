# ==============================================================================
# test_pfd_cells.py : PFD netlist, its flip-flop and the clock-pin dummies
# ==============================================================================
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
PFD = CELLS / "pfd.sp"
FLIP_FLOP = CELLS / "pfd_ff.sp"
LINE = CELLS / "vcdl.sp"


def cell_lines(path):
    text = path.read_text().replace("\n+", " ")
    lines = [line.split("$")[0].strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def flip_flops():
    return [line.split() for line in cell_lines(PFD) if line.split()[-1] == "pfd_ff"]


def device_key(fields):
    """Flavour, fins and length of a FinFET line."""
    text = " ".join(fields)
    return (fields[5], re.search(r"nfin=(\d+)", text).group(1), re.search(r"\bl=(\S+)", text).group(1))


# ------------------------------------------------------------------------------
# Netlist rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", [PFD, FLIP_FLOP, LINE], ids=["pfd", "pfd_ff", "vcdl"])
def test_own_finfets_carry_their_mismatch(path):
    devices = [line for line in cell_lines(path) if line.startswith("N")]
    assert devices
    for line in devices:
        nfin = re.search(r"nfin=(\d+)", line).group(1)
        assert f"delvtrand={{dvt({nfin})}}" in line, line


@pytest.mark.parametrize("path", [PFD, FLIP_FLOP, LINE], ids=["pfd", "pfd_ff", "vcdl"])
def test_no_multiplier_on_any_instance(path):
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in cell_lines(path))


def test_ports_are_unchanged():
    header = next(line for line in cell_lines(PFD) if line.startswith(".subckt"))
    assert header.split()[1:] == ["pfd", "ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss"]


# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

def test_ref_and_fb_each_clock_two_flip_flops():
    clocks = [fields[1] for fields in flip_flops()]
    assert sorted(clocks) == ["fb", "fb", "ref", "ref"]


def test_enable_is_retimed_by_ref_and_named_for_the_transfer_bench():
    enable = [fields for fields in flip_flops() if fields[4] == "enable_n"]
    assert len(enable) == 1
    assert enable[0][1:3] == ["ref", "en"]


def test_twin_matches_the_enable_flip_flop():
    by_clock = {fields[1]: fields for fields in flip_flops() if fields[2] == "en"}
    assert set(by_clock) == {"ref", "fb"}


# ------------------------------------------------------------------------------
# Clock-pin dummies
# ------------------------------------------------------------------------------

def clock_pin_devices():
    """Flavour, fins and length of every device whose gate is the flip-flop clock pin."""
    return sorted(device_key(line.split()) for line in cell_lines(FLIP_FLOP)
                  if line.startswith("N") and line.split()[2] == "clock")


@pytest.mark.parametrize("tap", [*range(1, 12), 13])
def test_every_other_tap_carries_two_flip_flop_clock_pins(tap):
    devices = sorted(device_key(line.split()) for line in cell_lines(LINE)
                     if line.startswith("N") and line.split()[2] == f"tap{tap}")
    assert devices == sorted(clock_pin_devices() * 2)


@pytest.mark.parametrize("tap", [0, 12])
def test_pfd_taps_carry_no_dummy(tap):
    assert not [line for line in cell_lines(LINE)
                if line.startswith("N") and line.split()[2] == f"tap{tap}"]
