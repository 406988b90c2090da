# ==============================================================================
# loop.py : DLL with lagging stage bias, one reference cycle a step
# ==============================================================================
import control
import numpy as np
from scipy.optimize import brentq

from .sampler import sampler_word

# Cycles of a phase-step record before the first pump pulse. The record starts
# at the last tap-0 edge before pfd_en rises, the PFD takes pfd_en on the next
# tap-0 edge and compares from the edge after that.
PFD_START_CYCLES = 2


class LoopError(ValueError):
    pass


def is_number(value):
    return (not isinstance(value, bool) and isinstance(value, (int, float, np.integer, np.floating))
            and bool(np.isfinite(value)))


def is_count(value):
    return not isinstance(value, bool) and isinstance(value, (int, np.integer)) and value >= 0


# ------------------------------------------------------------------------------
# Time-domain loop
# ------------------------------------------------------------------------------

class Loop:
    """Line, PFD, pump and C_lf, advanced once a reference cycle.

    bias is the vctrl that the stage currents answer to. It follows vctrl
    through the first-order lag params.bias_tau, and a caller that places the
    loop in a settled state sets it along with vctrl.
    """

    def __init__(self, params, band, period, duty=0.5):
        self.params = params
        self.band = band
        self.period = period
        self.duty = duty
        self.vctrl = params.vhi
        self.bias = params.vhi
        self.drift = 1.0
        self.stuck_pump = False
        self.stuck_vhi = False

    def line_delay(self, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        return self.drift * self.params.line_delay(vctrl, self.band)

    def bias_shares(self):
        """Shares of the gap from the stage bias to vctrl that are still open.

        Returns the mean over one edge's transit, which takes about a period
        near lock, and the share left when the next edge enters the line.
        """
        tau = self.params.bias_tau
        if tau == 0:
            return 0.0, 0.0
        left = float(np.exp(-self.period / tau))
        return tau / self.period * (1 - left), left

    def charge(self, error):
        """Net pump charge of one cycle for error = T_line - T.

        Both pulses last the overlap. Tap 12 late (error > 0) stretches up,
        tap 12 early stretches dn, and neither pulse outlasts the period.
        """
        i_up, i_dn = self.params.pump_currents(self.vctrl)
        overlap = self.params.overlap
        up = min(overlap + max(error, 0.0), self.period)
        dn = min(overlap + max(-error, 0.0), self.period)
        return i_up * up - i_dn * dn

    def step(self, preset=False, pfd_en=True):
        params = self.params
        if preset or self.stuck_vhi:
            self.vctrl = params.vhi
        vctrl = self.vctrl

        # Stage bias
        # A pump pulse ends as the next edge enters the line, and the stage
        # currents follow vctrl only through the bias lag, so the edge sees
        # vctrl less the part of the gap still open on its way through.
        transit, left = self.bias_shares()
        gap = vctrl - self.bias
        stage_vctrl = vctrl - gap * transit
        self.bias = vctrl - gap * left

        # Line and sampler
        line_delay = self.line_delay(stage_vctrl)
        error = line_delay - self.period
        word = sampler_word(line_delay, self.period, self.duty)

        # Pump into C_lf
        if pfd_en and not preset and not self.stuck_pump:
            self.vctrl += self.charge(error) / params.c_lf

        # The delay table ends at the window, so vctrl is held inside it.
        self.vctrl = float(np.clip(self.vctrl, params.vlo, params.vhi))
        if self.stuck_vhi:
            self.vctrl = params.vhi
        return {"vctrl": vctrl, "line_delay": line_delay, "error": error, "q": word}


def step_response(params, band, period, vctrl0, cycles, duty=0.5, idle=PFD_START_CYCLES):
    """Per-cycle phase error T_line - T from a line settled at vctrl0.

    The first idle cycles pass without a pump pulse, as in a transistor
    record that starts before pfd_en rises.
    """
    if not is_count(idle):
        raise LoopError(f"idle cycles must be a count, not {idle!r}")
    loop = Loop(params, band, period, duty)
    loop.vctrl = vctrl0
    loop.bias = vctrl0
    return np.array([loop.step(False, cycle >= idle)["error"] for cycle in range(cycles)])


# ------------------------------------------------------------------------------
# Small-signal loop
# ------------------------------------------------------------------------------

def lock_vctrl(params, band, period):
    """vctrl at which T_line = T in the band, or None outside the window."""
    def excess(vctrl):
        return params.line_delay(vctrl, band) - period
    if excess(params.vlo) < 0 or excess(params.vhi) > 0:
        return None
    return brentq(excess, params.vlo, params.vhi, xtol=1e-7)


def gain(params, band, period, vctrl):
    """g = K_dl I_cp / C_lf near lock.

    I_cp is the slope of net pump charge against skew within a few ps of
    lock, the mean of the up and down currents times the measured
    pump_gain_ratio. The time-domain loop keeps the currents alone, because
    a phase step of tens of ps runs mostly where the slope is the current.
    """
    i_up, i_dn = params.pump_currents(vctrl)
    i_cp = 0.5 * (i_up + i_dn) * params.pump_gain_ratio
    return params.line_gain(vctrl, band) * i_cp / params.c_lf


def locked_gain(params, band, period, vctrl, pump_scale=1.0):
    """g of a part whose line is one period long at vctrl.

    A shift of process, supply, temperature or bias scales the whole delay
    curve, so the part that locks at vctrl has K_dl scaled by T / T_line(vctrl).
    At the nominal lock point this is gain(). pump_scale scales the mean pump
    current, as a mismatch seed does.
    """
    if not (is_count(band) and band < len(params.curves)):
        raise LoopError(f"band {band!r} is not a band of the line")
    if not (is_number(period) and period > 0):
        raise LoopError(f"period {period!r} is not a positive time")

    # line_delay holds vctrl at the window ends, which would hide a wrong vctrl
    if not (is_number(vctrl) and params.vlo - 1e-9 <= vctrl <= params.vhi + 1e-9):
        raise LoopError(f"vctrl {vctrl!r} lies outside the window "
                        f"{params.vlo:.4f} to {params.vhi:.4f} V")
    if not (is_number(pump_scale) and pump_scale > 0):
        raise LoopError(f"pump scale {pump_scale!r} is not a positive number")
    return (gain(params, band, period, vctrl) * pump_scale * period
            / params.line_delay(vctrl, band))


def closed_loop(g, period):
    """Phase transfer g / (z - (1 - g)) of the sampled loop."""
    return control.tf([g], [1, -(1 - g)], dt=period)


def bandwidth_from_gain(g, period):
    """-3 dB frequency of g / (z - (1 - g)) in Hz."""
    if not 0 < g < 2 / (1 + np.sqrt(2)):
        raise LoopError(f"loop gain {g:.4g} a cycle has no -3 dB point below f_ref / 2")
    system = closed_loop(g, period)

    def drop(theta):
        return abs(complex(system(np.exp(1j * theta)))) - 1 / np.sqrt(2)

    theta = brentq(drop, 1e-9, np.pi, xtol=1e-12)
    return theta / (2 * np.pi * period)


def bandwidth_closed_form(g, period):
    """Solution of |exp(j 2 pi f T) - (1 - g)| = sqrt(2) g."""
    a = 1 - g
    return np.arccos((1 + a * a - 2 * g * g) / (2 * a)) / (2 * np.pi * period)


def bandwidth(params, band, period, vctrl):
    return bandwidth_from_gain(gain(params, band, period, vctrl), period)


def locked_bandwidth(params, band, period, vctrl, pump_scale=1.0):
    """-3 dB frequency of the part that locks at vctrl, in Hz."""
    return bandwidth_from_gain(locked_gain(params, band, period, vctrl, pump_scale), period)


def static_error(params, vctrl):
    """Settled T_line - T at which up and dn charges balance."""
    i_up, i_dn = params.pump_currents(vctrl)
    if i_up >= i_dn:
        return -params.overlap * (i_up - i_dn) / i_dn
    return params.overlap * (i_dn - i_up) / i_up
