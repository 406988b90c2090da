# ==============================================================================
# test_model_lag.py : stage bias lag and PFD start in the loop model
# ==============================================================================
import json

import numpy as np
import pytest

from model import loop
from model.params import BANDS, LoopParams, ParamsError

PERIOD = 1 / 667e6
GRID = np.array([0.20, 0.265, 0.33])
SLOPE = 5e-9          # K_dl of 5 ps/mV
CURRENT = 30e-6
GAIN = 0.15


def linear_params(bias_tau=0.0):
    """Straight delay lines, band 3 through one period at mid-window."""
    delay = np.empty((BANDS, GRID.size))
    for band in range(BANDS):
        delay[band] = PERIOD * 1.3 ** (band - 3) - SLOPE * (GRID - GRID[1])
    return LoopParams(corner="tt", vlo=GRID[0], vhi=GRID[-1], vctrl_grid=GRID, delay=delay,
                      i_up=CURRENT, i_dn=CURRENT, overlap=100e-12,
                      c_lf=SLOPE * CURRENT / GAIN, bias_tau=bias_tau)


START = GRID[1] + 0.1 * PERIOD / SLOPE    # line short by a tenth of a period


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def test_without_lag_or_idle_cycles_the_first_order_loop_remains():
    errors = loop.step_response(linear_params(), 3, PERIOD, START, 20, idle=0)
    assert errors[0] == pytest.approx(-0.1 * PERIOD, rel=1e-6)
    assert errors == pytest.approx(errors[0] * (1 - GAIN) ** np.arange(20), rel=1e-6)


def test_idle_cycles_hold_the_start_error():
    errors = loop.step_response(linear_params(), 3, PERIOD, START, 20)
    idle = loop.PFD_START_CYCLES
    assert idle == 2
    assert errors[:idle + 1] == pytest.approx([-0.1 * PERIOD] * (idle + 1), rel=1e-9)
    assert errors[idle:] == pytest.approx(errors[idle] * (1 - GAIN) ** np.arange(20 - idle),
                                          rel=1e-6)


def test_first_correction_through_a_lag_of_one_period():
    # The edge after the first pulse sees 1 - (1 - 1/e) of the vctrl change.
    errors = loop.step_response(linear_params(bias_tau=PERIOD), 3, PERIOD, START, 3, idle=0)
    assert errors[1] / errors[0] == pytest.approx(1 - GAIN * np.exp(-1), rel=1e-6)


def test_lag_slows_the_first_cycles_and_settles_alike():
    plain = loop.step_response(linear_params(), 3, PERIOD, START, 200, idle=0)
    lagged = loop.step_response(linear_params(bias_tau=2 * PERIOD), 3, PERIOD, START, 200, idle=0)
    assert lagged[0] == pytest.approx(plain[0])
    assert np.all(np.abs(lagged[1:5]) > np.abs(plain[1:5]))
    assert lagged[-1] == pytest.approx(plain[-1], abs=1e-15)


def test_longer_lag_holds_the_error_longer():
    short = loop.step_response(linear_params(bias_tau=0.5 * PERIOD), 3, PERIOD, START, 4, idle=0)
    long = loop.step_response(linear_params(bias_tau=3 * PERIOD), 3, PERIOD, START, 4, idle=0)
    assert abs(long[1]) > abs(short[1])
    assert abs(long[2]) > abs(short[2])


@pytest.mark.parametrize("idle", [-1, 1.5, "2", True])
def test_garbled_idle_count_fails(idle):
    with pytest.raises(loop.LoopError):
        loop.step_response(linear_params(), 3, PERIOD, START, 10, idle=idle)


# ------------------------------------------------------------------------------
# Loop state
# ------------------------------------------------------------------------------

def test_preset_edge_sees_the_bias_behind_vhi():
    params = linear_params(bias_tau=PERIOD)
    model = loop.Loop(params, 3, PERIOD)
    model.vctrl = model.bias = GRID[0]
    result = model.step(preset=True, pfd_en=False)
    seen = GRID[-1] - (GRID[-1] - GRID[0]) * (1 - np.exp(-1))
    assert result["vctrl"] == GRID[-1]
    assert result["line_delay"] == pytest.approx(params.line_delay(seen, 3), rel=1e-9)
    assert model.bias == pytest.approx(GRID[-1] - (GRID[-1] - GRID[0]) * np.exp(-1))


def test_settled_loop_holds_still_under_a_lag():
    model = loop.Loop(linear_params(bias_tau=PERIOD), 3, PERIOD)
    model.vctrl = model.bias = GRID[1]
    for _ in range(3):
        assert model.step(pfd_en=False)["line_delay"] == pytest.approx(PERIOD, rel=1e-9)
    assert model.bias == pytest.approx(GRID[1])


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_file_without_bias_tau_loads_without_lag(tmp_path):
    data = linear_params().to_dict()
    del data["bias_tau"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    assert LoopParams.load(path).bias_tau == 0.0


def test_bias_tau_survives_a_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    linear_params(bias_tau=1.3e-9).save(path)
    assert LoopParams.load(path).bias_tau == pytest.approx(1.3e-9)


@pytest.mark.parametrize("value", [-1e-9, "1.3n", float("nan"), None])
def test_garbled_bias_tau_fails(value):
    data = linear_params().to_dict()
    data["bias_tau"] = value
    with pytest.raises(ParamsError):
        LoopParams.from_dict(data)
