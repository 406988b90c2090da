# ==============================================================================
# test_pumpseeds.py : per-seed pump current figures
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pumpseeds  # noqa: E402
from phasemult import spice  # noqa: E402


def figures(up=21e-6, down=20e-6):
    values = {"dummy_offset": 1e-3}
    for level in pumpseeds.LEVELS:
        values[f"iup_{level}"] = up
        values[f"idn_{level}"] = down
    return values


def test_mismatch_is_up_over_down():
    result = pumpseeds.level_figures(figures(21e-6, 20e-6))
    assert result["lock"]["mismatch"] == pytest.approx(0.05)
    assert result["vlo"]["mean"] == pytest.approx(20.5e-6)
    assert result["dummy_offset"] == pytest.approx(1e-3)


def test_swapped_currents_flip_the_sign():
    result = pumpseeds.level_figures(figures(20e-6, 21e-6))
    assert result["vhi"]["mismatch"] == pytest.approx(20 / 21 - 1)


def test_missing_current_fails():
    values = figures()
    del values["idn_vhi"]
    with pytest.raises(spice.SpiceError):
        pumpseeds.level_figures(values)


def test_missing_dummy_offset_fails():
    values = figures()
    del values["dummy_offset"]
    with pytest.raises(spice.SpiceError):
        pumpseeds.level_figures(values)


def test_wrong_sign_current_fails():
    with pytest.raises(spice.SpiceError):
        pumpseeds.level_figures(figures(21e-6, -20e-6))


def test_worst_keeps_sign_in_both_orders():
    assert pumpseeds.worst([0.01, -0.03, 0.02]) == pytest.approx(-0.03)
    assert pumpseeds.worst([-0.01, 0.03, -0.02]) == pytest.approx(0.03)


def test_rms_of_known_values():
    assert pumpseeds.rms([3.0, -4.0]) == pytest.approx(12.5 ** 0.5)
    with pytest.raises(ValueError):
        pumpseeds.rms([])
