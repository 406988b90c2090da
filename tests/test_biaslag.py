# ==============================================================================
# test_biaslag.py : bias lag bench measurements
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from phasemult import spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("biaslag_bench", ROOT / "bench" / "biaslag.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1.5e-9
STEP_AT = bench.step_time(PERIOD) + bench.RAMP / 2


def synthetic_delays(tau, change, run_in=-10e-12, line=1.47e-9, edges=11, at=STEP_AT):
    """Edge starts and delays of a line whose bias lags by tau."""
    starts = bench.START + 0.1e-9 + PERIOD * np.arange(edges)
    share = bench.transit_share(starts, line, at, tau)
    settling = 1 - bench.transit_share(starts, line, starts[0], tau)
    return starts, line + run_in * settling + change * share


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [0.97 * PERIOD, 1.03 * PERIOD])
def test_each_edge_meets_its_own_tap_12_edge(line):
    tap0 = 0.2e-9 + PERIOD * np.arange(6)
    delays = line + 1e-12 * np.arange(6)
    starts, found = bench.edge_delays(tap0, tap0 + delays, PERIOD)
    assert starts == pytest.approx(tap0)
    assert found == pytest.approx(delays, abs=1e-16)


def test_edge_past_the_record_is_dropped():
    tap0 = 0.2e-9 + PERIOD * np.arange(6)
    starts, found = bench.edge_delays(tap0, (tap0 + 1.4e-9)[:-1], PERIOD)
    assert starts.size == 5
    assert found == pytest.approx([1.4e-9] * 5)


def test_missing_tap_12_edge_inside_the_record_fails():
    tap0 = 0.2e-9 + PERIOD * np.arange(6)
    tap12 = np.delete(tap0 + 1.4e-9, 2)
    with pytest.raises(bench.LagError):
        bench.edge_delays(tap0, tap12, PERIOD)


def test_no_edges_fail():
    with pytest.raises(bench.LagError):
        bench.edge_delays(np.array([]), np.array([1e-9]), PERIOD)


# ------------------------------------------------------------------------------
# Transit share
# ------------------------------------------------------------------------------

def test_transit_share_known_values():
    tau = PERIOD
    share = bench.transit_share(np.array([0.0, -2 * PERIOD, PERIOD, -PERIOD / 2]),
                                PERIOD, 0.0, tau)
    assert share[0] == pytest.approx(np.exp(-1))
    assert share[1] == 0.0
    assert share[2] == pytest.approx(1 - np.exp(-1) * (1 - np.exp(-1)))
    assert bench.transit_share(np.array([-PERIOD / 2]), PERIOD, 0.0, 0.0)[0] == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, change", [(1.3e-9, 22e-12), (0.65e-9, -15e-12), (4e-9, 25e-12)])
def test_fit_recovers_the_lag(tau, change):
    starts, delays = synthetic_delays(tau, change)
    fit = bench.fit_lag(starts[1:], delays[1:], STEP_AT, starts[0])
    assert fit["tau"] == pytest.approx(tau, rel=0.01)
    assert fit["change"] == pytest.approx(change, rel=0.01)
    assert fit["rms"] < 0.01e-12


def test_fit_tells_two_lags_apart():
    fast = bench.fit_lag(*synthetic_delays(0.6e-9, 20e-12), STEP_AT, bench.START + 0.1e-9)
    slow = bench.fit_lag(*synthetic_delays(1.2e-9, 20e-12), STEP_AT, bench.START + 0.1e-9)
    assert slow["tau"] == pytest.approx(2 * fast["tau"], rel=0.02)


def test_too_few_edges_fail():
    starts, delays = synthetic_delays(1.3e-9, 20e-12, edges=6)
    with pytest.raises(bench.LagError):
        bench.fit_lag(starts[:5], delays[:5], STEP_AT, starts[0])


def test_delays_no_lag_describes_fail():
    starts, delays = synthetic_delays(1.3e-9, 20e-12)
    delays = delays + 8e-12 * (-1.0) ** np.arange(delays.size)
    with pytest.raises(bench.LagError):
        bench.fit_lag(starts, delays, STEP_AT, starts[0])


def test_unequal_arrays_fail():
    starts, delays = synthetic_delays(1.3e-9, 20e-12)
    with pytest.raises(bench.LagError):
        bench.fit_lag(starts, delays[:-1], STEP_AT, starts[0])


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def test_deck_steps_vctrl_once_in_the_right_band():
    deck = bench.lag_deck(5, 0.3, -5e-3, PERIOD, 0.7, "test")
    begin = bench.step_time(PERIOD)
    assert f"pwl(0 0.300000 {begin:.5e} 0.300000 {begin + bench.RAMP:.5e} 0.295000)" in deck
    assert "Vband0 band0 0 0.7000" in deck
    assert "Vband1 band1 0 0.0000" in deck
    assert "Vband2 band2 0 0.7000" in deck
    assert "echo spice_done" in deck


class FakeContext:
    def __init__(self, folder):
        self.workdir = folder
        self.vdd = 0.7

    def child(self, name):
        return FakeContext(self.workdir / name)


def ramps(time, rises, period):
    """A square wave at 0.7 V that rises at each time in rises for half a period."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += 0.7 * (np.clip((time - rise) / 20e-12, 0, 1)
                       - np.clip((time - rise - period / 2) / 20e-12, 0, 1))
    return wave


def fake_run(tau, change):
    def run(context, name, deck, **options):
        starts, delays = synthetic_delays(tau, change, edges=bench.RUN_IN + bench.AFTER)
        time = np.arange(0, starts[-1] + 2 * PERIOD, 1e-12)
        columns = [ramps(time, starts, PERIOD), ramps(time, starts + delays, PERIOD)]
        context.workdir.mkdir(parents=True, exist_ok=True)
        np.savetxt(context.workdir / "biaslag.txt",
                   np.column_stack([item for column in columns for item in (time, column)]))
        return "", {}
    return run


def test_bias_lag_reads_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", fake_run(1.3e-9, 20e-12))
    fit = bench.bias_lag(FakeContext(tmp_path), 0.3, 2, PERIOD)
    assert fit["tau"] == pytest.approx(1.3e-9, rel=0.02)


def test_delay_moving_the_wrong_way_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", fake_run(1.3e-9, -20e-12))
    with pytest.raises(bench.LagError, match="wrong way"):
        bench.bias_lag(FakeContext(tmp_path), 0.3, 2, PERIOD)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def broken(*args, **options):
        raise spice.SpiceError("biaslag: timestep too small")
    monkeypatch.setattr(bench.spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        bench.bias_lag(FakeContext(tmp_path), 0.3, 2, PERIOD)


def test_main_exits_non_zero_on_a_failed_run(monkeypatch):
    def broken(*args, **options):
        raise spice.SpiceError("biaslag: no simulations run")
    monkeypatch.setattr(bench.spice, "run", broken)
    monkeypatch.setattr(bench.spice, "Context", lambda *args: FakeContext(Path("/nonexistent")))
    assert bench.main(["--band", "2", "--vctrl", "0.3"]) == 1



def test_lag_run_tries_klu_first_then_the_default_solver_on_a_failed_dc_point(monkeypatch, tmp_path):
    seen = {}

    class Context:
        vdd = 0.7
        workdir = tmp_path

        def child(self, name):
            return self

    def tries(context, runs, again):
        seen["runs"], seen["again"] = runs, again
        raise spice.SpiceError("stop here")

    monkeypatch.setattr(spice, "run_tries", tries)
    with pytest.raises(spice.SpiceError):
        bench.bias_lag(Context(), 0.29, 2)
    (first, body_klu, _), (second, body, _) = seen["runs"]
    assert ".options method=trap klu" in body_klu
    assert ".options method=trap\n" in body and " klu" not in body
    assert body_klu.replace(" klu", "") == body
    assert seen["again"] is spice.stopped_at_dc
    assert seen["again"](spice.SpiceError("Error: Transient op failed, timestep too small"))
    assert not seen["again"](spice.SpiceError("timestep too small at 1.2e-9"))
