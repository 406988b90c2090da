# ==============================================================================
# test_biasmismatch.py : line-length error from bias currents
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import biasmismatch  # noqa: E402
from phasemult import spice  # noqa: E402

NOMINAL = {"stage_p_a": 100e-6, "stage_n_a": 50e-6, "bias_a": 600e-6, "pump_a": 150e-6,
           "off_bias_a": 2e-7, "off_pump_a": 1e-7}


class FakeContext:
    vdd = 0.7

    def child(self, name):
        return name


@pytest.fixture
def seeds(monkeypatch):
    """Seeds whose PMOS current is off by +-k% and NMOS current is nominal."""
    def run(errors, broken=None):
        currents = {seed: dict(NOMINAL, stage_p_a=NOMINAL["stage_p_a"] * (1 + error))
                    for seed, error in zip(biasmismatch.SEEDS, errors)}

        def stage_currents(context, name, vctrl, mismatch):
            if not mismatch:
                return dict(NOMINAL)
            if context == broken:
                raise spice.SpiceError("no operating point")
            return currents[context]
        monkeypatch.setattr(biasmismatch, "stage_currents", stage_currents)
        monkeypatch.setattr(biasmismatch, "seed_context", lambda context, seed: seed)
        return biasmismatch.line_errors(FakeContext(), 0.29, 1)
    return run


def test_line_error_is_the_mean_of_both_transitions(seeds):
    errors = [(0.1 if seed % 2 else -0.1) + seed * 1e-6 for seed in biasmismatch.SEEDS]
    result = seeds(errors)
    expected = 0.5 * (1 / (1 + np.array(errors)) + 1) - 1
    assert result["length"] == pytest.approx(expected, abs=1e-5)
    assert result["error_n"] == pytest.approx(np.zeros(len(biasmismatch.SEEDS)))
    assert result["length"][0] < 0 < result["length"][1]


def test_seeds_that_did_not_reach_the_deck_fail(seeds):
    with pytest.raises(spice.SpiceError):
        seeds([0.01] * len(biasmismatch.SEEDS))


def test_failed_seed_fails(seeds):
    with pytest.raises(spice.SpiceError):
        seeds([seed * 1e-3 for seed in biasmismatch.SEEDS], broken=3)


@pytest.mark.parametrize("text", [
    "stage_p_a = 1e-4\nstage_n_a = 5e-5\nbias_a = 6e-4\npump_a = 1.5e-4\noff_bias_a = 1e-7\n",
    "stage_p_a = 1e-4\nstage_n_a = -5e-5\nbias_a = 6e-4\npump_a = 1.5e-4\n"
    "off_bias_a = 1e-7\noff_pump_a = 1e-7\n",
])
def test_missing_or_wrong_current_fails(monkeypatch, text):
    figures = dict(line.split(" = ") for line in text.strip().splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    monkeypatch.setattr(biasmismatch.spice, "run", lambda context, name, deck: ("", figures))
    with pytest.raises(spice.SpiceError):
        biasmismatch.stage_currents(FakeContext(), "bias", 0.29, True)
