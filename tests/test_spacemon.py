# ==============================================================================
# test_spacemon.py : spacing monitor trips, worst picks and the cell
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "spacemon.sp"
spec = importlib.util.spec_from_file_location("spacemon_bench", ROOT / "bench" / "spacemon.py")
spacemon = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spacemon)
MeasureError = spacemon.measure.MeasureError

PS = 1e-12
VDD = 0.7


# ------------------------------------------------------------------------------
# Trips from skews
# ------------------------------------------------------------------------------

def test_symmetric_arbiter_gives_the_skews_as_trips():
    long_trip, short_trip = spacemon.trips(8 * PS, -8 * PS, 5 * PS, 5 * PS)
    assert long_trip == pytest.approx(8 * PS, abs=1e-16)
    assert short_trip == pytest.approx(8 * PS, abs=1e-16)


def test_arbiter_offset_moves_the_trips_apart():
    # The direct path's NAND 1 ps slower lets the replica path win 1 ps sooner
    long_trip, short_trip = spacemon.trips(8 * PS, -7 * PS, 5 * PS, 4 * PS)
    assert long_trip == pytest.approx(7 * PS, abs=1e-16)
    assert short_trip == pytest.approx(8 * PS, abs=1e-16)
    swapped = spacemon.trips(8 * PS, -7 * PS, 4 * PS, 5 * PS)
    assert swapped[0] == pytest.approx(9 * PS, abs=1e-16)
    assert swapped[1] == pytest.approx(6 * PS, abs=1e-16)


@pytest.mark.parametrize("skews", [(-8 * PS, -8 * PS), (8 * PS, 8 * PS), (-8 * PS, 8 * PS)])
def test_skews_of_the_wrong_sign_are_refused(skews):
    with pytest.raises(MeasureError):
        spacemon.trips(skews[0], skews[1], 5 * PS, 5 * PS)


def test_missing_delay_is_refused():
    with pytest.raises(MeasureError):
        spacemon.trips(8 * PS, -8 * PS, float("nan"), 5 * PS)


def test_creep_is_added_to_the_skews():
    played = {"edges": [{"skew_nominal": 7 * PS, "delay": 5 * PS},
                        {"skew_nominal": -9 * PS, "delay": 5 * PS}]}
    long_trip, short_trip = spacemon.seed_trips(played, (1 * PS, 0.5 * PS))
    assert long_trip == pytest.approx(8 * PS, abs=1e-16)
    assert short_trip == pytest.approx(8.5 * PS, abs=1e-16)


# ------------------------------------------------------------------------------
# Pair select
# ------------------------------------------------------------------------------

def test_pair_trips_follow_the_select_delays():
    early = np.full(12, 40 * PS)
    late = np.full(12, 40 * PS)
    early[5] += 1 * PS          # pair 5's replica path 1 ps late
    late[8] += 0.5 * PS         # ph8 late on the direct path, pair 7
    long_all, short_all = spacemon.pair_trips(8 * PS, 8 * PS, early, late, core=0)
    assert long_all[0] == pytest.approx(8 * PS) and short_all[0] == pytest.approx(8 * PS)
    assert long_all[5] == pytest.approx(9 * PS) and short_all[5] == pytest.approx(7 * PS)
    assert long_all[7] == pytest.approx(7.5 * PS) and short_all[7] == pytest.approx(8.5 * PS)
    assert long_all[8] == pytest.approx(8 * PS)


def test_pair_trips_are_taken_against_the_core_pair():
    early = np.full(12, 40 * PS)
    early[0] += 2 * PS
    long_all, _ = spacemon.pair_trips(8 * PS, 8 * PS, early, np.full(12, 40 * PS), core=0)
    assert long_all[0] == pytest.approx(8 * PS)
    assert long_all[3] == pytest.approx(6 * PS)


def test_short_select_table_is_refused():
    with pytest.raises(MeasureError):
        spacemon.pair_trips(8 * PS, 8 * PS, np.zeros(11), np.zeros(12))
    with pytest.raises(MeasureError):
        spacemon.pair_trips(8 * PS, 8 * PS, np.full(12, np.nan), np.zeros(12))


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([7.0, 9.5], 9.5), ([9.5, 7.0], 9.5),
                                              ([6.2, 9.0], 6.2), ([9.0, 6.2], 6.2),
                                              ([5.5, 8.0, 10.2], 5.5), ([10.2, 8.0, 5.5], 5.5)])
def test_worst_is_the_one_nearest_or_furthest_past_a_limit(values, expected):
    value, index = spacemon.worst(np.array(values) * PS)
    assert value == pytest.approx(expected * PS)
    assert values[index] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        spacemon.worst([])
    with pytest.raises(MeasureError):
        spacemon.worst([8 * PS, float("nan")])


# ------------------------------------------------------------------------------
# Settling and lock helpers
# ------------------------------------------------------------------------------

def test_settled_value_of_a_geometric_approach():
    values = [10 * PS - 0.8 * PS * 0.4 ** n for n in range(3)]
    assert spacemon.settled(values) == pytest.approx(10 * PS, abs=1e-18)
    falling = [10 * PS + 0.8 * PS * 0.4 ** n for n in range(3)]
    assert spacemon.settled(falling) == pytest.approx(10 * PS, abs=1e-18)


def test_settled_value_of_a_wandering_run_is_the_last():
    assert spacemon.settled([1 * PS, 2 * PS, 1.5 * PS]) == pytest.approx(1.5 * PS)


def test_settled_value_needs_three_finite_values():
    with pytest.raises(MeasureError):
        spacemon.settled([1 * PS, 2 * PS])
    with pytest.raises(MeasureError):
        spacemon.settled([1 * PS, float("nan"), 2 * PS])


def test_nominal_creep_from_alternating_checks():
    longs = [10 * PS - 0.8 * PS * 0.4 ** n for n in range(3)]
    shorts = [-6 * PS - 0.2 * PS * 0.5 ** n for n in range(3)]
    edges = []
    for long, short in zip(longs, shorts):
        edges += [{"skew_nominal": long}, {"skew_nominal": short}]
    skews, creep = spacemon.nominal_creep({"edges": edges})
    assert skews[0] == pytest.approx(10 * PS, abs=1e-18)
    assert skews[1] == pytest.approx(-6 * PS, abs=1e-18)
    assert creep[0] == pytest.approx(0.8 * PS, abs=1e-18)
    assert creep[1] == pytest.approx(0.2 * PS, abs=1e-18)
    with pytest.raises(MeasureError):
        spacemon.nominal_creep({"edges": edges[:4]})


def test_secant_through_the_reciprocal_delay():
    # 1/delay = a + b vctrl is met exactly
    def delay(vctrl):
        return 1 / (2e9 + 20e9 * vctrl)
    points = [(0.30, delay(0.30)), (0.25, delay(0.25))]
    target = delay(0.2737)
    assert spacemon.secant(points, target) == pytest.approx(0.2737, abs=1e-9)


def test_secant_refuses_a_delay_rising_with_vctrl():
    with pytest.raises(ValueError):
        spacemon.secant([(0.30, 130 * PS), (0.25, 120 * PS)], 125 * PS)


@pytest.mark.parametrize("stage, band", [(100 * PS, 1), (129 * PS, 3), (250 * PS, 7)])
def test_band_search_keeps_the_band_below_the_first_long_one(stage, band):
    delays = np.array([69, 85, 105, 128, 151, 175, 199, 224]) * PS
    assert spacemon.search_band(delays, stage) == band


def test_band_search_failures():
    delays = np.array([69, 85, 105, 128, 151, 175, 199, 224]) * PS
    with pytest.raises(MeasureError):
        spacemon.search_band(delays, 60 * PS)
    with pytest.raises(MeasureError):
        spacemon.search_band(delays[::-1], 125 * PS)
    with pytest.raises(MeasureError):
        spacemon.search_band(delays[:7], 125 * PS)


def test_lockable_bands_hold_the_stage_between_vhi_and_vlo():
    fast = np.array([69, 85, 105, 128, 151, 175, 199, 224]) * PS
    slow = fast * 1.9
    assert spacemon.lockable(fast, slow, 125 * PS, kept=2) == [0, 1]
    assert spacemon.lockable(fast, slow, 208 * PS, kept=6) == [3, 4, 5]
    with pytest.raises(MeasureError):
        spacemon.lockable(fast, fast, 125 * PS, kept=2)


# ------------------------------------------------------------------------------
# Whole-chain verdict and levels
# ------------------------------------------------------------------------------

def test_chain_that_trips_inside_the_bracket_passes():
    assert spacemon.chain_verdict([0, 1, 0, 1], (0, 1, 0, 1)) == []


def test_trip_outside_the_bracket_is_a_miss():
    # the long check already set at the shift just inside its trip
    assert spacemon.chain_verdict([1, 1, 0, 1], (0, 1, 0, 1)) == [0]
    # the short check never set at the shift just outside its trip
    assert spacemon.chain_verdict([0, 1, 0, 0], (0, 1, 0, 1)) == [3]


def test_chain_with_missing_or_garbled_flags_fails():
    with pytest.raises(MeasureError):
        spacemon.chain_verdict([0, 1, 0], (0, 1, 0, 1))
    with pytest.raises(MeasureError):
        spacemon.chain_verdict([0, 1, 0, 0.5], (0, 1, 0, 1))


def test_logic_level_between_the_rails_fails():
    assert spacemon.logic_level(0.02, VDD) == 0
    assert spacemon.logic_level(0.69, VDD) == 1
    with pytest.raises(MeasureError):
        spacemon.logic_level(0.35, VDD)


# ------------------------------------------------------------------------------
# Check run waveforms
# ------------------------------------------------------------------------------

def ramp(time, moment, rising=True, width=20 * PS):
    level = np.clip((time - moment) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def synthetic_check(period, path_a, path_b, shift=0.0, sign=0, winner_delay=5 * PS, flag=0):
    stage = period / 12
    time = np.arange(0, 1.2 * period, 0.1 * PS)
    rise = 0.1 * period
    start_b = rise + stage + shift
    arrive_a, arrive_b = rise + path_a, start_b + path_b
    high = np.full_like(time, VDD)
    waves = {"v(ph0)": ramp(time, rise), "v(ph1)": ramp(time, start_b),
             "v(xmon.ha)": ramp(time, arrive_a), "v(xmon.hb)": ramp(time, arrive_b),
             "v(xmon.qa)": high.copy(), "v(xmon.qb)": high.copy(),
             "v(flag)": np.full_like(time, VDD * flag)}
    winner, arrival = ("v(xmon.qb)", arrive_b) if sign == 0 else ("v(xmon.qa)", arrive_a)
    waves[winner] = ramp(time, arrival + winner_delay, rising=False)
    return time, waves, [rise], [sign], [shift]


@pytest.mark.parametrize("sign, path_a", [(0, 258 * PS), (1, 242 * PS)])
def test_check_figures_known_skew(sign, path_a):
    period = 1.5e-9
    time, waves, rises, signs, shifts = synthetic_check(period, path_a, 125 * PS, sign=sign)
    edge = spacemon.check_figures(time, waves, rises, signs, shifts, period, VDD)[0]
    assert edge["skew_nominal"] == pytest.approx(path_a - 250 * PS, abs=0.02 * PS)
    assert edge["delay"] == pytest.approx(5 * PS, abs=0.02 * PS)
    assert edge["flag"] == 0


def test_check_figures_take_a_shift_back_out():
    period = 1.5e-9
    time, waves, rises, signs, shifts = synthetic_check(period, 258 * PS, 125 * PS, shift=3 * PS,
                                                        flag=1)
    edge = spacemon.check_figures(time, waves, rises, signs, shifts, period, VDD)[0]
    assert edge["skew_nominal"] == pytest.approx(8 * PS, abs=0.02 * PS)
    assert edge["skew"] == pytest.approx(5 * PS, abs=0.02 * PS)
    assert edge["flag"] == 1


def test_check_figures_without_an_arrival_fail():
    period = 1.5e-9
    time, waves, rises, signs, shifts = synthetic_check(period, 258 * PS, 125 * PS)
    waves["v(xmon.hb)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        spacemon.check_figures(time, waves, rises, signs, shifts, period, VDD)
    del waves["v(xmon.hb)"]
    with pytest.raises(KeyError):
        spacemon.check_figures(time, waves, rises, signs, shifts, period, VDD)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "check.txt").write_text("0 0.1 0 0.2\n1e-12 0.1\n")
    context = type("Context", (), {"workdir": tmp_path})()
    with pytest.raises((spacemon.spice.SpiceError, ValueError)):
        spacemon.read_check(context, "check", ["v(a)", "v(b)"])
    with pytest.raises(OSError):
        spacemon.read_check(type("Context", (), {"workdir": tmp_path / "none"})(), "check",
                            ["v(a)"])


def test_edge_after_finds_the_crossing():
    time = np.linspace(0, 1e-9, 10001)
    values = ramp(time, 400 * PS)
    assert spacemon.edge_after(time, values, VDD / 2, 300 * PS, 200 * PS) == \
        pytest.approx(400 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        spacemon.edge_after(time, values, VDD / 2, 100 * PS, 200 * PS)


# ------------------------------------------------------------------------------
# Check plan
# ------------------------------------------------------------------------------

def test_check_plan_shifts_the_late_phase_only():
    period = 1.5e-9
    waves, sign, rises, stop = spacemon.check_plan(period, (0.0, 2 * PS), (0, 1))
    late_rises = [moment for moment, level in waves[1] if level == 1]
    early_rises = [moment for moment, level in waves[0] if level == 1]
    assert late_rises[2] - early_rises[2] == pytest.approx(period / 12 + 2 * PS)
    assert late_rises[1] - early_rises[1] == pytest.approx(period / 12)
    assert rises == pytest.approx(early_rises[1:])
    assert sign[1][1] == 1 and rises[0] < sign[1][0] < rises[1]
    assert stop > rises[-1] + period / 12 * 3


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def cell_lines():
    return [line for line in CELL.read_text().splitlines() if not line.startswith("*")]


def test_cell_ports():
    text = CELL.read_text()
    header = re.search(r"^\.subckt spacemon(.*?)\n(?!\+)", text, re.S | re.M).group(1)
    ports = header.replace("+", " ").split()
    expected = [f"ph{k}" for k in range(12)] + ["pair0", "pair1", "pair2", "pair3", "sign",
                                                "vbn", "vbp", "band0", "band1", "band2",
                                                "off0", "off1", "flag", "vdd", "vss"]
    assert ports == expected


def test_every_finfet_carries_its_own_offset():
    finfets = [line for line in cell_lines() if re.match(r"^N\w+\s", line)]
    assert len(finfets) > 100
    for line in finfets:
        nfin = re.search(r"\bnfin=(\d+)", line).group(1)
        assert f"delvtrand={{dvt({nfin})}}" in line, line
        assert "$" not in line or line.index("$") > line.index("delvtrand")


def test_no_multiplier_on_a_subcircuit():
    for line in cell_lines():
        if line.lower().startswith("x"):
            assert not re.search(r"\bm\s*=", line, re.I), line


def test_every_phase_drives_one_gate_of_each_path():
    for k in range(12):
        gates = [line.split()[0] for line in cell_lines()
                 if re.match(r"^N\w+\s", line) and line.split()[2] == f"ph{k}"]
        assert sorted(name[2] for name in gates) == ["a", "a", "b", "b"], (k, gates)


def test_wire_load_on_every_internal_net():
    ports = {f"ph{k}" for k in range(12)} | {"pair0", "pair1", "pair2", "pair3", "sign", "vbn",
                                                "vbp", "band0", "band1", "band2", "off0",
                                                "off1", "flag", "vdd", "vss"}
    loaded = {line.split()[1] for line in cell_lines() if line.startswith("Cw_")}
    driven = set()
    for line in cell_lines():
        fields = line.split()
        if fields and re.match(r"^N\w+", fields[0]):
            driven.add(fields[1])
    assert driven - ports - loaded == set()


def test_sweep_pulses_each_phase_in_its_two_pairs():
    waves, pair, stop = spacemon.sweep_plan(1e-9)
    slot = spacemon.SLOT
    assert [code for _, code in pair[1:]] == list(range(12))
    assert stop == pytest.approx(1e-9 + 12 * slot)
    rises = [moment for moment, level in waves[5] if level == 1]
    assert rises == pytest.approx([1e-9 + 4 * slot + spacemon.SLOT_RISE,
                                   1e-9 + 5 * slot + spacemon.SLOT_RISE])
    rises = [moment for moment, level in waves[0] if level == 1]
    assert rises == pytest.approx([1e-9 + spacemon.SLOT_RISE, 1e-9 + 11 * slot + spacemon.SLOT_RISE])


def test_overlapping_phase_edges_are_refused():
    with pytest.raises(ValueError):
        spacemon.pwl_text([(0.0, 0), (100e-12, 1), (105e-12, 0)], VDD)
