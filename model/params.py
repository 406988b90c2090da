# ==============================================================================
# params.py : loop parameters measured at one corner
# ==============================================================================
import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8

REQUIRED = ("corner", "vlo", "vhi", "vctrl_grid", "delay", "i_up", "i_dn", "overlap", "c_lf")
ARRAYS = ("vctrl_grid", "delay", "pump_vctrl", "pump_up", "pump_dn", "measured")


class ParamsError(ValueError):
    pass


@dataclass
class LoopParams:
    corner: str
    vlo: float
    vhi: float
    vctrl_grid: np.ndarray
    delay: np.ndarray
    i_up: float
    i_dn: float
    overlap: float
    c_lf: float

    # Pump current over the window, used in place of i_up and i_dn when given
    pump_vctrl: np.ndarray = None
    pump_up: np.ndarray = None
    pump_dn: np.ndarray = None

    # True where a delay entry was simulated rather than scaled from another band
    measured: np.ndarray = None

    # Time constant of the stage bias behind vctrl
    bias_tau: float = 0.0

    # Slope of net pump charge against skew near lock over the mean pump
    # current, which the PFD's timing lifts above 1 within a few ps of zero
    pump_gain_ratio: float = 1.0
    wire_scale: float = None
    generated_by: str = None
    curves: list = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        for name in ARRAYS:
            value = getattr(self, name)
            if value is not None:
                setattr(self, name, np.asarray(value, dtype=bool if name == "measured" else float))
        for name in ("vlo", "vhi", "i_up", "i_dn", "overlap", "c_lf", "bias_tau",
                     "pump_gain_ratio"):
            setattr(self, name, _number(name, getattr(self, name)))
        self.check()
        self.curves = [PchipInterpolator(self.vctrl_grid, row) for row in self.delay]

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check(self):
        grid, delay = self.vctrl_grid, self.delay
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")
        if not 0 < self.vlo < self.vhi:
            raise ParamsError(f"window {self.vlo} to {self.vhi} V is not ordered")
        if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)):
            raise ParamsError("vctrl_grid must be a finite 1-D array of two points or more")
        if np.any(np.diff(grid) <= 0):
            raise ParamsError("vctrl_grid must increase")
        if abs(grid[0] - self.vlo) > 1e-3 or abs(grid[-1] - self.vhi) > 1e-3:
            raise ParamsError("vctrl_grid must run from vlo to vhi")
        if delay.shape != (BANDS, grid.size):
            raise ParamsError(f"delay must be {BANDS} bands by {grid.size} points, not {delay.shape}")
        if not np.all(np.isfinite(delay)) or np.any(delay <= 0):
            raise ParamsError("delay holds a value that is not a positive number")
        if np.any(np.diff(delay, axis=1) >= 0):
            raise ParamsError("delay must fall as vctrl rises in every band")
        if np.any(np.diff(delay[:, -1]) <= 0):
            raise ParamsError("delay at vhi must rise with the band")
        if self.i_up <= 0 or self.i_dn <= 0 or self.c_lf <= 0 or self.overlap < 0:
            raise ParamsError("pump currents and C_lf must be positive, overlap not negative")
        if self.bias_tau < 0:
            raise ParamsError("bias_tau must not be negative")
        if self.pump_gain_ratio <= 0:
            raise ParamsError("pump_gain_ratio must be positive")
        pump = (self.pump_vctrl, self.pump_up, self.pump_dn)
        if any(item is not None for item in pump):
            if any(item is None for item in pump):
                raise ParamsError("pump_vctrl, pump_up and pump_dn go together")
            if not (self.pump_vctrl.ndim == 1 and self.pump_vctrl.shape == self.pump_up.shape
                    == self.pump_dn.shape):
                raise ParamsError("pump_vctrl, pump_up and pump_dn must be equal 1-D arrays")
            if np.any(np.diff(self.pump_vctrl) <= 0):
                raise ParamsError("pump_vctrl must increase")
            if not (np.all(self.pump_up > 0) and np.all(self.pump_dn > 0)):
                raise ParamsError("pump currents must be positive")
        if self.measured is not None and self.measured.shape != delay.shape:
            raise ParamsError("measured must have the shape of delay")

    # --------------------------------------------------------------------------
    # Line and pump
    # --------------------------------------------------------------------------

    def line_delay(self, vctrl, band):
        """T_line from tap 0 to tap 12, held at the window ends."""
        vctrl = np.clip(vctrl, self.vctrl_grid[0], self.vctrl_grid[-1])
        return float(self.curves[band](vctrl))

    def line_gain(self, vctrl, band):
        """K_dl = -dT_line/dvctrl in s/V."""
        vctrl = np.clip(vctrl, self.vctrl_grid[0], self.vctrl_grid[-1])
        return float(-self.curves[band](vctrl, 1))

    def pump_currents(self, vctrl):
        if self.pump_vctrl is None:
            return self.i_up, self.i_dn
        return (float(np.interp(vctrl, self.pump_vctrl, self.pump_up)),
                float(np.interp(vctrl, self.pump_vctrl, self.pump_dn)))

    # --------------------------------------------------------------------------
    # JSON
    # --------------------------------------------------------------------------

    def to_dict(self):
        out = {}
        for item in fields(self):
            if not item.init:
                continue
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            if value is not None:
                out[item.name] = value
        return out

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParamsError(f"{path}: {error}") from error
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        if not isinstance(data, dict):
            raise ParamsError(f"{source}: not a JSON object")
        missing = [name for name in REQUIRED if name not in data]
        if missing:
            raise ParamsError(f"{source}: missing {', '.join(missing)}")
        known = {item.name for item in fields(cls) if item.init}
        unknown = sorted(set(data) - known)
        if unknown:
            raise ParamsError(f"{source}: unknown field {', '.join(unknown)}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise ParamsError(f"{source}: {error}") from error


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParamsError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ParamsError(f"{name} is not finite")
    return value
