#!/usr/bin/env python3
# ==============================================================================
# biaslag.py : lag of the stage bias behind vctrl
# ==============================================================================
"""Time constant of the stage bias after a small step of vctrl, on transistors."""
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

F_LOCK = 667e6
RUN_IN = 4                  # periods before the step, so that the line runs periodically
AFTER = 6                   # periods after the step, two time constants at ss
STEP = 5e-3                 # vctrl step, volts, about one pump pulse at the start of a phase step
RAMP = 50e-12               # edge of the step, about a pump pulse
EDGE = 30e-12
START = 200e-12
MAX_STEP = 5e-12
FIT_FROM = 1                # the first edge crosses stages at rest, which no lag describes
MAX_TAU = 20e-9
MAX_RMS = 0.1               # largest fit residual, as a share of the delay change
PROBES = ("v(tap0)", "v(tap12)")


class LagError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def step_time(period):
    """The step starts on the reference edge that opens period RUN_IN."""
    return START + RUN_IN * period


def lag_deck(band, vctrl, step, period, vdd, title):
    """Line, bias and pump, with the reference running and vctrl stepped once.

    Only the bias and the line's own gates set the lag, so the tap loads of
    the line bench are left out to keep the run short. The PFD is left out
    too, because its flip-flops leave some operating points without a
    solution under KLU.
    """
    bits = [(band >> k) & 1 for k in range(3)]
    taps = " ".join(f"tap{k}" for k in range(decks.TAPS))
    begin = step_time(period)
    stop = begin + AFTER * period
    width = period / 2 - EDGE
    lines = [f"* {title}",
             f"Vdd   vdd   0 {vdd:.4f}",
             f"Ven   en    0 {vdd:.4f}",
             f"Vctrl vctrl 0 pwl(0 {vctrl:.6f} {begin:.5e} {vctrl:.6f} "
             f"{begin + RAMP:.5e} {vctrl + step:.6f})"]
    lines += [f"Vband{k} band{k} 0 {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    lines += ["",
              "* Reference through its source impedance",
              f"Vref  ref_src 0 pulse(0 {vdd:.4f} {START:.4e} {EDGE:.3e} {EDGE:.3e} "
              f"{width:.5e} {period:.5e})",
              "Rref  ref_src ref_in 50",
              "xrx   ref_in ref_buf vdd 0 rx",
              "",
              "* Line, bias and pump with its switches off",
              "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
              "xcp   0 vdd 0 vdd icp vctrl vdd 0 cp",
              f"xline ref_buf {taps} vbn vbp band0 band1 band2 vdd 0 vcdl",
              "",
              *decks.transient(stop, MAX_STEP, "method=trap klu", "biaslag.txt", PROBES)]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def edge_delays(tap0, tap12, period):
    """Each tap-0 edge with the delay to its own edge at tap 12.

    The first tap-0 edge meets the first tap-12 edge, and every later one
    the tap-12 edge nearest its start plus the first delay, so a line that
    is longer or shorter than the period pairs alike. An edge whose tap-12
    edge lies past the record is dropped.
    """
    tap0 = np.asarray(tap0, dtype=float)
    tap12 = np.asarray(tap12, dtype=float)
    if tap0.size == 0 or tap12.size == 0:
        raise LagError("no edge at tap 0 or tap 12")
    later = tap12[tap12 > tap0[0]]
    if later.size == 0:
        raise LagError("no tap-12 edge after the first tap-0 edge")
    first = later[0] - tap0[0]
    starts, delays = [], []
    for start in tap0:
        expected = start + first
        nearest = tap12[np.argmin(np.abs(tap12 - expected))]
        if abs(nearest - expected) > period / 4:
            if expected > tap12[-1]:
                break
            raise LagError(f"tap-0 edge at {start * 1e9:.4f} ns has no tap-12 edge near "
                           f"{expected * 1e9:.4f} ns")
        starts.append(start)
        delays.append(nearest - start)
    return np.array(starts), np.array(delays)


def transit_share(start, length, step_at, tau):
    """Mean of 1 - exp(-(t - step_at)/tau) over an edge's transit [start, start + length]."""
    start = np.asarray(start, dtype=float)
    begin = np.maximum(start, step_at)
    end = start + length
    inside = np.clip(end - begin, 0.0, None)
    if tau <= 0:
        return inside / length
    decayed = tau * (np.exp(-np.clip(begin - step_at, 0, None) / tau)
                     - np.exp(-np.clip(end - step_at, 0, None) / tau))
    return np.where(inside > 0, (inside - decayed) / length, 0.0)


def fit_lag(starts, delays, step_at, run_at):
    """Delay before the step, its change and tau of a first-order lag of the stage bias.

    Every edge sees the bias averaged over its own transit, so the edges
    in the line when vctrl steps take part of the change at once. The
    line's own edges kick the bias from run_at on, and the bias settles to
    that load through the same lag, so one tau serves both terms.
    """
    starts = np.asarray(starts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if starts.shape != delays.shape or starts.ndim != 1:
        raise LagError("edge times and delays must be equal 1-D arrays")
    before = np.count_nonzero(starts < step_at)
    after = np.count_nonzero(starts > step_at)
    if before < 2 or after < 3:
        raise LagError(f"{before} edges before the step and {after} after it, 2 and 3 needed")
    length = float(np.mean(delays))

    # Fit in ps and ns, because least squares stops at once on residuals of 1e-12
    def response(t, before_ps, run_in_ps, change_ps, tau_ns):
        tau = tau_ns * 1e-9
        return (before_ps + run_in_ps * (1 - transit_share(t, length, run_at, tau))
                + change_ps * transit_share(t, length, step_at, tau))

    picoseconds = delays * 1e12
    early = picoseconds[starts < step_at]
    guess = (early[-1], early[0] - early[-1], picoseconds[-1] - early[-1], 1.0)
    span = 10 * max(abs(guess[1]), abs(guess[2]), 1.0)
    try:
        (start_ps, run_in_ps, change_ps, tau_ns), _ = curve_fit(
            response, starts, picoseconds, p0=guess,
            bounds=([0, -span, -span, 0.0], [4 * length * 1e12, span, span, MAX_TAU * 1e9]))
    except (RuntimeError, ValueError) as error:
        raise LagError(f"no lag fits the edge delays: {error}") from error
    residual = picoseconds - response(starts, start_ps, run_in_ps, change_ps, tau_ns)
    rms = float(np.sqrt(np.mean(residual ** 2))) * 1e-12
    change = float(change_ps) * 1e-12
    if tau_ns >= 0.99 * MAX_TAU * 1e9:
        raise LagError(f"the lag runs to the fit's limit of {MAX_TAU * 1e9:.0f} ns")
    if rms > MAX_RMS * abs(change):
        raise LagError(f"a first-order lag leaves {rms * 1e12:.2f} ps rms on a change of "
                       f"{change * 1e12:.2f} ps")
    return {"tau": float(tau_ns) * 1e-9, "before": float(start_ps) * 1e-12,
            "run_in": float(run_in_ps) * 1e-12, "change": change, "rms": rms}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def bias_lag(context, vctrl, band, period=1 / F_LOCK, step=-STEP):
    """Time constant in seconds of the stage bias behind vctrl, with its fit.

    The line runs at period, which should be near its own delay at vctrl, and
    vctrl steps by step volts on a reference edge.
    """
    name = f"b{band}_v{int(round(vctrl * 1e4)):04d}"
    sub = context.child(name)
    deck = lag_deck(band, vctrl, step, period, context.vdd,
                    f"bias lag bench, band {band}, vctrl {vctrl:.4f} V")
    spice.run_tries(sub, spice.klu_then_default("biaslag", deck, "trap", MAX_STEP),
                    again=spice.stopped_at_dc)
    time, (tap0, tap12) = spice.read_table(sub.workdir / "biaslag.txt", len(PROBES))
    half = context.vdd / 2
    starts, delays = edge_delays(measure.crossings(time, tap0, half),
                                 measure.crossings(time, tap12, half), period)
    step_at = step_time(period) + RAMP / 2
    fit = fit_lag(starts[FIT_FROM:], delays[FIT_FROM:], step_at, starts[0])
    if fit["change"] * step >= 0:
        raise LagError("the line delay moved the wrong way for the step of vctrl")
    fit.update({"starts": starts, "delays": delays, "step_at": step_at})
    return fit


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--freq-mhz", type=float, default=F_LOCK / 1e6)
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("biaslag", args.corner, args.wire_scale)
    try:
        fit = bias_lag(context, args.vctrl, args.band, 1e-6 / args.freq_mhz)
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"bias lag bench failed: {error}", file=sys.stderr)
        return 1
    print(f"bias_tau_ns = {fit['tau'] * 1e9:.4f}")
    print(f"delay_change_ps = {fit['change'] * 1e12:.3f}")
    print(f"fit_rms_ps = {fit['rms'] * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if args.json:
        record = {"corner": context.corner, "band": args.band, "vctrl": args.vctrl,
                  "tau": fit["tau"], "change": fit["change"], "rms": fit["rms"],
                  "starts": fit["starts"].tolist(), "delays": fit["delays"].tolist(),
                  "step_at": fit["step_at"]}
        args.json.write_text(json.dumps(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
