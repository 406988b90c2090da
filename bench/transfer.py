#!/usr/bin/env python3
# ==============================================================================
# transfer.py : net pump charge against input skew
# ==============================================================================
"""Net charge into vctrl per cycle against the skew from ref to fb.

The PFD, pump, bias and loop filter are the project's cells, started from
their operating point. Prints zero_ps, gain_ratio and the charge at every
skew.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, spice  # noqa: E402

PERIOD       = 1.5e-9     # 667 MHz
FIRST        = 0.3e-9     # first source edge
EDGE         = 100e-12    # tap-like linear edges, 80 ps from 10 to 90%
SOURCE_OHMS  = 500
SKEWS_PS     = (-2, 2, -20, 20)
LEAD         = 0.6        # share of a cycle before its edge, as the pulses end within 0.6 ns
MAX_STEP     = 2e-12      # zero_ps within 0.03 ps of a 1 ps step at tt and ss
CHARGE_SCALE = 1e-12      # coulombs per volt on the integrating capacitor
INNER_PS     = 2          # slope near zero, from -INNER_PS to +INNER_PS
OUTER_PS     = 20         # slope far out, from -OUTER_PS to +OUTER_PS


class TransferError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_times(skews_ps, period=PERIOD, first=FIRST):
    """Source edge times of ref and fb, the measured edges and the stop time.

    The enable starts high and the retiming flip-flop starts disabled, so the
    first ref edge enables the PFD and the second is the first it counts.
    Each skew then gets one cycle.
    """
    cycles = np.arange(len(skews_ps) + 1)
    ref = first + cycles * period
    fb = ref + np.concatenate([[0.0], np.asarray(skews_ps, dtype=float) * 1e-12])
    measured = ref[1:]
    stop = measured[-1] + (1 - LEAD) * period + 10e-12
    return ref, fb, measured, stop


def pulses(edges, vdd, period=PERIOD, edge=EDGE):
    points = [(0.0, 0.0)]
    for time in edges:
        start = time - edge / 2
        fall = start + period / 2
        points += [(start, 0.0), (start + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def deck(vdd, vctrl, skews_ps, mismatch=False, output="transfer.txt", max_step=MAX_STEP):
    """Deck text, measured edges and stop time.

    With mismatch every own FinFET takes its offset from the header's seed,
    and the log lists the expanded netlist with each offset drawn. Offsets
    are drawn in netlist order, so the bias, PFD and pump come first and in
    the order of the mismatch bench's decks, which then draw the same
    offsets for them.
    """
    ref, fb, measured, stop = edge_times(skews_ps)

    # Default solver: under KLU one mismatch seed settled at another DC point,
    # whose relaxation moved its zero by 4 ps (design failure 77).
    lines = ["* transfer bench, net pump charge against skew" + (", mismatch" if mismatch else ""),
             f"Vdd      vdd      0 {vdd:.4f}",
             "Vss      vss      0 0",
             "Vpreset  preset   0 0",
             "Ven      en       0 {vdd}",
             *(["", ".param mismatch = 1"] if mismatch else []),
             "",
             "* Tap-like inputs",
             f"Vref_src ref_src  0 {pulses(ref, vdd)}",
             f"Vfb_src  fb_src   0 {pulses(fb, vdd)}",
             f"Rref     ref_src  ref {SOURCE_OHMS}",
             f"Rfb      fb_src   fb  {SOURCE_OHMS}",
             "",
             "* PFD, pump, bias and filter",
             "xbias    vctrl vdd vbn vbp icp vlo vhi vdd vss bias",
             "xpfd     ref fb en up upb dn dnb vdd vss pfd",
             "xcp      up upb dn dnb icp pump_out vdd vss cp",
             "Vsense   pump_out vctrl 0",
             "Fcharge  0 charge Vsense 1",
             "Ccharge  charge 0 1p",
             "xlf      vctrl preset vhi vdd vss lf",
             "",
             f".ic v(vctrl)={vctrl:.5f} v(xpfd.enable_n)={vdd:.4f} v(charge)=0",
             f".tran 1p {stop:.5e} 0 {max_step:.2e}",
             ".options method=trap abstol=1e-10 vntol=1e-5",
             ".control",
             *(["listing e"] if mismatch else []),
             "run",
             # steps of under 1e-16 s at a breakpoint need more than the default digits
             "set numdgt=12",
             f"wrdata {output} v(charge)",
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines), measured, stop


def net_charges(context, name, vctrl, skews_ps, mismatch=False, max_step=MAX_STEP):
    """Net charge into vctrl in fC over one compare at each skew, and the run's log."""
    text, measured, stop = deck(context.vdd, vctrl, skews_ps, mismatch, f"{name}.txt", max_step)
    spice.run(context, name, text)
    log = (context.workdir / f"{name}.log").read_text()
    if "multiple 'option seed" in log.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    time, (charge,) = spice.read_table(context.workdir / f"{name}.txt", 1)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{name}: transient ended at {time[-1]:.3e} s, "
                               f"before {stop:.3e} s")
    return cycle_charges(time, charge * CHARGE_SCALE, measured) * 1e15, log


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def cycle_charges(time, charge, starts, period=PERIOD):
    """Charge into vctrl over each measured cycle, which starts LEAD periods before its edge.

    charge is the running integral of the pump current, taken by the
    simulator so that it follows the integration method of the circuit.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if time.ndim != 1 or time.shape != charge.shape or time.size < 10:
        raise TransferError("time and charge must be equal 1-D arrays")
    if not np.all(np.isfinite(charge)) or np.any(np.diff(time) <= 0):
        raise TransferError("garbled waveform")
    starts = np.asarray(starts, dtype=float)
    low, high = starts - LEAD * period, starts + (1 - LEAD) * period
    if starts.size == 0 or low.min() < time[0] or high.max() > time[-1]:
        raise TransferError("a measured cycle lies outside the waveform")
    return np.interp(high, time, charge) - np.interp(low, time, charge)


def zero_crossing(skews, charges):
    """Skew at which the net charge crosses zero, interpolated between neighbours."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size < 2:
        raise TransferError("skews and charges must be equal arrays of two or more")
    if not np.all(np.isfinite(skews)) or not np.all(np.isfinite(charges)):
        raise TransferError("non-finite skew or charge")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) == 0):
        raise TransferError("repeated skew")
    if not charges[-1] > charges[0]:
        raise TransferError("charge does not rise with skew")
    signs = np.sign(charges)
    for index in range(skews.size - 1):
        if charges[index] == 0:
            return float(skews[index])
        if signs[index] < 0 < signs[index + 1]:
            fraction = -charges[index] / (charges[index + 1] - charges[index])
            return float(skews[index] + fraction * (skews[index + 1] - skews[index]))
    if charges[-1] == 0:
        return float(skews[-1])
    raise TransferError("net charge does not cross zero inside the skew range")


def slope(skews, charges, low, high):
    if not np.all(np.isfinite(np.asarray(charges, dtype=float))):
        raise TransferError("non-finite charge")
    lookup = dict(zip(np.round(np.asarray(skews, dtype=float), 6), charges))
    try:
        return (lookup[round(high, 6)] - lookup[round(low, 6)]) / (high - low)
    except KeyError as error:
        raise TransferError(f"no charge at skew {error.args[0]}") from error


def gain_ratio(skews, charges, inner=INNER_PS, outer=OUTER_PS):
    """Slope near zero skew over the slope across the outer points."""
    far = slope(skews, charges, -outer, outer)
    if not far > 0:
        raise TransferError("charge does not rise across the outer skews")
    return slope(skews, charges, -inner, inner) / far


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
    args = parser.parse_args(argv)

    context = spice.Context("transfer", args.corner, args.wire_scale)
    low, high = window(context)
    charges, _ = net_charges(context, "transfer", (low + high) / 2, SKEWS_PS)
    for skew, charge in zip(SKEWS_PS, charges):
        name = f"m{-skew}" if skew < 0 else f"p{skew}"
        print(f"charge_{name}_fc = {charge:.5f}")
    far = slope(SKEWS_PS, charges, -OUTER_PS, OUTER_PS)
    print(f"gain_ua = {far * 1e3:.3f}")
    print(f"zero_ps = {zero_crossing(SKEWS_PS, charges):.3f}")
    print(f"gain_ratio = {gain_ratio(SKEWS_PS, charges):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, TransferError) as error:
        sys.exit(f"transfer: {error}")
