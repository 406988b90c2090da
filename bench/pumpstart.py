#!/usr/bin/env python3
# ==============================================================================
# pumpstart.py : charge pump settling from a supply ramp
# ==============================================================================
"""Pump mismatch and its settling time from power-up, vctrl steps and a bias restart.

Prints mismatch_pct once for each vctrl level and for the restart, and the
worst settle_ns of them all.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, spice  # noqa: E402

RAMP      = 1e-9       # supply ramp
EDGE      = 1e-9       # vctrl step, faster than the pump can slew C_lf
HOLD      = 150e-9     # time at each level
SENSE     = 3e-9       # end of each level, up switch off to read I_dn
TOLERANCE = 0.5        # percentage points of I_dn
LEVELS    = ("vhi", "vlo", "mid", "vhi")
RESTART   = 2e-9       # bias_en rise in the restart deck


class SettleError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def schedule(volts):
    """Start time and voltage of each level, in LEVELS order."""
    starts = [RAMP + k * (HOLD + EDGE) for k in range(len(volts))]
    return list(zip(starts, volts))


def deck(vdd, levels, probes=()):
    """Bias and pump from a supply ramp, both pump switches on except to read I_dn."""
    stop = levels[-1][0] + HOLD
    supply = f"Vdd   vdd   0 pwl(0 0 {RAMP:.4e} {vdd:.4f})"
    control = [(0.0, 0.0)]
    up = [(0.0, 0.0), (RAMP, vdd)]
    for index, (start, volts) in enumerate(levels):
        if index == 0:
            control.append((start, volts))
        else:
            control += [(start - EDGE, levels[index - 1][1]), (start, volts)]
        off = start + HOLD - SENSE
        up += [(off, vdd), (off + 20e-12, 0.0), (start + HOLD, 0.0), (start + HOLD + 20e-12, vdd)]
    up = [point for point in up if point[0] <= stop]
    upb = [(time, vdd - value) if time >= RAMP else (time, 0.0) for time, value in up]

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")"

    saves = " ".join(["i(Vctrl)"] + [f"v({net})" for net in probes])
    lines = ["* pump start-up bench",
             supply,
             "Vss   vss   0 0",
             f"Vctrl vctrl 0 {pwl(control)}",
             f"Vup   up    0 {pwl(up)}",
             f"Vupb  upb   0 {pwl(upb)}",
             "",
             "* Both switches on, so i(Vctrl) is I_up - I_dn",
             "xbias vctrl vdd vbn vbp icp vlo vhi vdd vss bias",
             "xcp   up upb vdd vss icp vctrl vdd vss cp",
             "",
             f".tran 10p {stop:.5e} 0 50p",
             ".options method=gear",
             ".control",
             "run",
             f"wrdata pumpstart.txt {saves}",
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines), stop


def restart_deck(vdd, vhi, probes=()):
    """Bias and pump from the DC point with bias_en low, then bias_en rising.

    With the bias off the control window is off too, so the preset switch
    holds vctrl at vss. vctrl is stepped to vhi as bias_en rises, as the
    preset switch does once the window is back. Both pump switches stay on
    except to read I_dn at the end.
    """
    stop = RESTART + HOLD
    off = stop - SENSE

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")"

    up = [(0.0, vdd), (off, vdd), (off + 20e-12, 0.0)]
    upb = [(time, vdd - value) for time, value in up]
    saves = " ".join(["i(Vctrl)"] + [f"v({net})" for net in probes])
    lines = ["* pump start-up bench, bias restart",
             f"Vdd   vdd   0 {vdd:.4f}",
             "Vss   vss   0 0",
             f"Ven   en    0 {pwl([(0.0, 0.0), (RESTART, 0.0), (RESTART + 20e-12, vdd)])}",
             f"Vctrl vctrl 0 {pwl([(0.0, 0.0), (RESTART, 0.0), (RESTART + EDGE, vhi)])}",
             f"Vup   up    0 {pwl(up)}",
             f"Vupb  upb   0 {pwl(upb)}",
             "",
             "xbias vctrl en vbn vbp icp vlo vhi vdd vss bias",
             "xcp   up upb vdd vss icp vctrl vdd vss cp",
             "",
             f".tran 10p {stop:.5e} 0 50p",
             ".options method=gear",
             ".control",
             "run",
             f"wrdata restart.txt {saves}",
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines), stop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level_figures(time, current, start, hold=HOLD, sense=SENSE, tolerance=TOLERANCE):
    """Final mismatch (%) and settling time (s) of one level.

    I_dn is read while the up switch is off, over the last third of the sense
    window. The mismatch is averaged over the 2 ns before it. A level whose
    mismatch still moves by more than the tolerance in the last fifth of the
    hold counts as unsettled and gets the whole hold as its settling time.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 10:
        raise SettleError("time and current must be equal 1-D arrays")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise SettleError("garbled waveform")
    end = start + hold
    if time[0] > start or time[-1] < end - 1e-12:
        raise SettleError("waveform does not cover the level")
    off = end - sense
    read = (time >= end - sense / 3) & (time < end)
    mean = (time >= off - 2e-9) & (time < off)
    if np.count_nonzero(read) < 2 or np.count_nonzero(mean) < 2:
        raise SettleError("too few points in the read windows")
    down = -np.mean(current[read])
    if not down > 0:
        raise SettleError(f"down current {down:.3e} A is not positive")
    inside = (time >= start) & (time < off)
    mismatch = 100 * current[inside] / down
    final = float(np.mean(100 * current[mean] / down))
    outside = np.nonzero(np.abs(mismatch - final) > tolerance)[0]
    settle = 0.0 if outside.size == 0 else float(time[inside][outside[-1]] - start)
    if settle > 0.8 * (off - start):
        settle = hold
    return final, settle, down


def figures(time, current, levels):
    return [level_figures(time, current, start) for start, _ in levels]


def worst_settle(results):
    """Longest settling time of (mismatch, settle, down) results."""
    if not results:
        raise SettleError("no levels")
    return max(settle for _, settle, _ in results)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def window(context):
    _, values = spice.run(context, "window", decks.WINDOW)
    low, high = values.get("window_lo"), values.get("window_hi")
    if low is None or high is None or not 0 < low < high < context.vdd:
        raise spice.SpiceError(f"control window not read: {values}")
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--probe", action="append", default=[],
                        help="extra net to write to pumpstart.txt")
    args = parser.parse_args(argv)

    context = spice.Context("pumpstart", args.corner, args.wire_scale)
    low, high = window(context)
    volts = {"vlo": low, "vhi": high, "mid": (low + high) / 2}
    levels = schedule([volts[name] for name in LEVELS])
    text, stop = deck(context.vdd, levels, args.probe)
    spice.run(context, "pumpstart", text)
    time, waves = spice.read_table(context.workdir / "pumpstart.txt", 1 + len(args.probe))
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"transient ended at {time[-1]:.3e} s, before {stop:.3e} s")

    results = figures(time, waves[0], levels)

    # Bias restart
    text, stop = restart_deck(context.vdd, high, args.probe)
    spice.run(context, "restart", text)
    time, waves = spice.read_table(context.workdir / "restart.txt", 1 + len(args.probe))
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"restart transient ended at {time[-1]:.3e} s, before {stop:.3e} s")
    results.append(level_figures(time, waves[0], RESTART))

    print(f"vlo_v = {low:.4f}")
    print(f"vhi_v = {high:.4f}")
    for name, (mismatch, settle, down) in zip(LEVELS + ("restart",), results):
        print(f"idn_{name}_ua = {down * 1e6:.3f}")
        print(f"settle_{name}_ns = {settle * 1e9:.2f}")
    for mismatch, _, _ in results:
        print(f"mismatch_pct = {mismatch:.4f}")
    print(f"settle_ns = {worst_settle(results) * 1e9:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, SettleError) as error:
        sys.exit(f"pumpstart: {error}")
