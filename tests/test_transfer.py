# ==============================================================================
# test_transfer.py : figures of the transfer and pump start-up benches
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


transfer = load("transfer")
spice = transfer.spice
pumpstart = load("pumpstart")

PERIOD = transfer.PERIOD


# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------

def staircase(edges, steps, stop, step=1e-12):
    """Running charge that jumps by steps[k] 0.2 ns after edges[k]."""
    t = np.arange(0, stop, step)
    q = np.zeros_like(t)
    for edge, size in zip(edges, steps):
        q += size * np.clip((t - edge - 0.2e-9) / 50e-12, 0, 1)
    return t, q


@pytest.mark.parametrize("steps", [(1e-16, -3e-16), (-3e-16, 1e-16)])
def test_cycle_charges_keep_order_and_size(steps):
    edges = np.array([1.0e-9, 1.0e-9 + PERIOD])
    t, q = staircase(edges, steps, 4e-9)
    assert transfer.cycle_charges(t, q, edges) == pytest.approx(steps, abs=1e-20)


def test_cycle_charges_of_a_steady_current():
    t = np.linspace(0, 5e-9, 5001)
    q = 2e-6 * t
    out = transfer.cycle_charges(t, q, [1.5e-9, 3.0e-9])
    assert out == pytest.approx([2e-6 * PERIOD] * 2)


def test_cycle_outside_the_waveform_fails():
    t, q = staircase([1e-9], [1e-16], 1.5e-9)
    with pytest.raises(transfer.TransferError):
        transfer.cycle_charges(t, q, [1e-9])


def test_garbled_charge_fails():
    t, q = staircase([1e-9], [1e-16], 4e-9)
    q[100] = np.nan
    with pytest.raises(transfer.TransferError):
        transfer.cycle_charges(t, q, [1e-9])


# ------------------------------------------------------------------------------
# Zero crossing and dead zone
# ------------------------------------------------------------------------------

SKEWS = (-2, 2, -20, 20)


def linear(offset, gain=0.035):
    return [gain * (skew - offset) for skew in SKEWS]


@pytest.mark.parametrize("offset", [0.7, -1.3])
def test_zero_crossing_follows_the_offset(offset):
    assert transfer.zero_crossing(SKEWS, linear(offset)) == pytest.approx(offset)


def test_zero_crossing_ignores_input_order():
    charges = linear(0.4)
    order = [3, 0, 2, 1]
    skews = [SKEWS[k] for k in order]
    assert transfer.zero_crossing(skews, [charges[k] for k in order]) == pytest.approx(0.4)


def test_zero_crossing_outside_the_range_fails():
    with pytest.raises(transfer.TransferError):
        transfer.zero_crossing(SKEWS, linear(25))


def test_swapped_sign_fails():
    with pytest.raises(transfer.TransferError):
        transfer.zero_crossing(SKEWS, [-c for c in linear(0.0)])


def test_missing_charge_fails():
    with pytest.raises(transfer.TransferError):
        transfer.zero_crossing(SKEWS, linear(0.0)[:3])
    with pytest.raises(transfer.TransferError):
        transfer.gain_ratio(SKEWS[:3], linear(0.0)[:3])
    with pytest.raises(transfer.TransferError):
        transfer.gain_ratio(SKEWS, [0.1, np.nan, -0.7, 0.7])


def test_gain_ratio_of_a_linear_transfer():
    assert transfer.gain_ratio(SKEWS, linear(0.3)) == pytest.approx(1.0)


def test_gain_ratio_sees_a_dead_zone():
    dead = [0.0 if abs(s) <= 3 else 0.035 * (s - np.sign(s) * 3) for s in SKEWS]
    assert transfer.gain_ratio(SKEWS, dead) == pytest.approx(0.0)


def test_gain_ratio_sees_a_steep_centre():
    charges = [0.07 * s if abs(s) <= 2 else 0.14 + 0.035 * (s - 2) if s > 0
               else -0.14 + 0.035 * (s + 2) for s in SKEWS]
    expected = 0.07 / ((charges[3] - charges[2]) / 40)
    assert transfer.gain_ratio(SKEWS, charges) == pytest.approx(expected)
    assert expected > 1.5


# ------------------------------------------------------------------------------
# Pump start-up
# ------------------------------------------------------------------------------

HOLD, SENSE, START = 150e-9, 3e-9, 1e-9
DOWN = 30e-6


def level(initial, final, tau, drift=0.0):
    """I_up - I_dn that settles from initial to final % of I_dn with tau."""
    t = np.linspace(0, START + HOLD, 40001)
    percent = final + (initial - final) * np.exp(-(t - START) / tau) + drift * (t - START) / HOLD
    current = DOWN * percent / 100
    current[t < START] = 0
    read = t >= START + HOLD - SENSE
    current[read] = -DOWN
    return t, current


@pytest.mark.parametrize("initial", [-25.0, 12.0])
def test_settling_time_and_final_mismatch(initial):
    t, current = level(initial, 0.3, 10e-9)
    final, settle, down = pumpstart.level_figures(t, current, START, HOLD, SENSE)
    assert final == pytest.approx(0.3, abs=1e-3)
    assert down == pytest.approx(DOWN)
    expected = 10e-9 * np.log(abs(initial - 0.3) / pumpstart.TOLERANCE)
    assert settle == pytest.approx(expected, abs=0.05e-9)


def test_slow_drift_counts_as_unsettled():
    t, current = level(-5.0, 0.0, 10e-9, drift=3.0)
    _, settle, _ = pumpstart.level_figures(t, current, START, HOLD, SENSE)
    assert settle == HOLD


def test_worst_settling_is_reported():
    fast = pumpstart.level_figures(*level(-5.0, 0.0, 5e-9), START, HOLD, SENSE)
    slow = pumpstart.level_figures(*level(-5.0, 0.0, 20e-9), START, HOLD, SENSE)
    assert slow[1] > 3 * fast[1]
    assert pumpstart.worst_settle([fast, slow]) == slow[1]
    assert pumpstart.worst_settle([slow, fast]) == slow[1]
    with pytest.raises(pumpstart.SettleError):
        pumpstart.worst_settle([])


def test_pump_read_with_the_wrong_sign_fails():
    t, current = level(-5.0, 0.0, 10e-9)
    with pytest.raises(pumpstart.SettleError):
        pumpstart.level_figures(t, -current, START, HOLD, SENSE)


def test_short_or_garbled_waveform_fails():
    t, current = level(-5.0, 0.0, 10e-9)
    with pytest.raises(pumpstart.SettleError):
        pumpstart.level_figures(t[: t.size // 2], current[: t.size // 2], START, HOLD, SENSE)
    current[5000] = np.inf
    with pytest.raises(pumpstart.SettleError):
        pumpstart.level_figures(t, current, START, HOLD, SENSE)


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def test_transfer_deck_runs_on_the_default_solver():
    deck, _, _ = transfer.deck(0.7, 0.29, (-3.0, 3.0))
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap abstol=1e-10 vntol=1e-5"]


def test_klu_then_default_drops_klu_from_the_retry():
    deck = ".options method=trap abstol=1e-10 klu\n.end\n"
    (first, with_klu, _), (second, without, _) = spice.klu_then_default("near", deck, "trap",
                                                                         transfer.MAX_STEP)
    assert (first, second) == ("near", "near_retry1")
    assert with_klu == deck and " klu" in with_klu
    assert " klu" not in without
    assert with_klu.replace(" klu", "") == without


def test_a_deck_without_klu_has_no_retry():
    with pytest.raises(spice.SpiceError):
        spice.klu_then_default("plain", ".options method=trap\n.end\n", "trap", 1e-12)


def test_only_a_failed_dc_point_is_tried_again():
    assert spice.stopped_at_dc(RuntimeError("Error: Transient op failed, timestep too small"))
    assert not spice.stopped_at_dc(RuntimeError("timestep too small at 1.2e-9"))


def test_restart_deck_starts_with_the_bias_off():
    deck, stop = pumpstart.restart_deck(0.7, 0.33)
    enable = pwl_points(deck, "Ven")
    assert enable[0] == (0.0, 0.0)
    assert enable[1] == (pumpstart.RESTART, 0.0)
    assert enable[-1][1] == pytest.approx(0.7)
    control = pwl_points(deck, "Vctrl")
    assert control[0] == (0.0, 0.0)
    assert control[-1] == (pytest.approx(pumpstart.RESTART + pumpstart.EDGE), pytest.approx(0.33))
    assert stop == pytest.approx(pumpstart.RESTART + pumpstart.HOLD)
    assert "uic" not in deck


def test_restart_deck_reads_i_dn_at_the_end():
    deck, stop = pumpstart.restart_deck(0.7, 0.33)
    up = pwl_points(deck, "Vup")
    assert up[0][1] == pytest.approx(0.7)
    assert up[-1] == (pytest.approx(stop - pumpstart.SENSE + 20e-12), 0.0)
