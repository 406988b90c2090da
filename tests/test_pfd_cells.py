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

def kit_instances(path, cell):
    return [line.split() for line in cell_lines(path)
            if line.startswith(("X", "x")) and line.split()[-1] == cell]


def clock_buffers():
    """Input and output of every kit clock buffer of the PFD."""
    return {fields[4]: fields[3] for fields in kit_instances(PFD, "HB1xp67_ASAP7_75t_R")}


def test_phase_flip_flops_take_ref_and_fb_directly():
    phase = {fields[3]: fields[1] for fields in flip_flops() if fields[2] == "reset_n"}
    assert phase == {"up_q": "ref", "dn_q": "fb"}


def test_enable_is_retimed_by_ref_and_named_for_the_transfer_bench():
    enable = [fields for fields in flip_flops() if fields[4] == "enable_n"]
    assert len(enable) == 1
    assert enable[0][2] == "en"
    assert clock_buffers()[enable[0][1]] == "ref"


def test_twin_matches_the_enable_flip_flop():
    late = [fields[1] for fields in flip_flops() if fields[2] == "en"]
    assert sorted(clock_buffers()[clock] for clock in late) == ["fb", "ref"]


def test_ref_and_fb_carry_equal_pins():
    pins = {"ref": [], "fb": []}
    for fields in flip_flops():
        if fields[1] in pins:
            pins[fields[1]].append("clock")
    for source in clock_buffers().values():
        pins[source].append("buffer")
    assert pins["ref"] == pins["fb"] == ["clock", "buffer"]


def keeper_paths(node, keeper):
    """Gates of the devices that join a keeper output to the node it holds."""
    gates = []
    for line in cell_lines(FLIP_FLOP):
        fields = line.split()
        if line.startswith("N") and {fields[1], fields[3]} == {node, keeper}:
            gates.append((fields[5][:4], fields[2]))
    return sorted(gates)


@pytest.mark.parametrize("node, keeper", [("master_n", "master_k"), ("q_n", "slave_k")])
def test_keepers_open_while_cleared(node, keeper):
    assert keeper_paths(node, keeper) == [("nmos", "reset_n"), ("pmos", "reset_b")]


def test_keepers_reach_their_nodes_only_through_the_clear_gate():
    keepers = [line.split() for line in cell_lines(FLIP_FLOP)
               if line.startswith("N") and line.split()[2] in ("master", "q")
               and re.search(r"\bl=80n", line)]
    assert len(keepers) == 4
    assert {fields[1] for fields in keepers} == {"master_k", "slave_k"}


# ------------------------------------------------------------------------------
# Clock-pin dummies
# ------------------------------------------------------------------------------

def clock_pin_devices():
    """Flavour, fins and length of every device whose gate is the flip-flop clock pin."""
    return sorted(device_key(line.split()) for line in cell_lines(FLIP_FLOP)
                  if line.startswith("N") and line.split()[2] == "clock")


@pytest.mark.parametrize("tap", [*range(1, 12), 13])
def test_every_other_tap_carries_one_clock_pin_and_one_buffer(tap):
    devices = sorted(device_key(line.split()) for line in cell_lines(LINE)
                     if line.startswith("N") and line.split()[2] == f"tap{tap}")
    assert devices == clock_pin_devices()
    buffers = [fields for fields in kit_instances(LINE, "HB1xp67_ASAP7_75t_R")
               if fields[3] == f"tap{tap}"]
    assert len(buffers) == 1


@pytest.mark.parametrize("tap", [0, 12])
def test_pfd_taps_carry_no_dummy(tap):
    assert not [line for line in cell_lines(LINE)
                if line.split()[2:4].count(f"tap{tap}") and not line.startswith(".")
                and line.split()[-1] != "vcdl_stage"]
