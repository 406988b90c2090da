#!/usr/bin/env python3
# ==============================================================================
# lockpoint.py : band and vctrl of the locked line at one reference
# ==============================================================================
"""Band and vctrl at which the settled periodic line equals one reference period."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import line  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402


model_bench = spice.load_bench("model")

# Lock search
TOLERANCE = 1e-12           # periodic line against the period
PERIODIC_TRIES = 4          # periodic runs at most
SHARE = 0.96                # periodic over first-edge delay, first guess
FIRST_STEP = 0.03           # volts below vhi for the second first-edge point

# Periodic run
# A switched-in band capacitor creeps towards vdd - Vt after each edge, so the
# line shortens by a ratio of about 0.25 from one pass to the next. Passes 1
# to 3 are extrapolated to the settled line (Aitken), which lies within
# 0.02 ps of pass 6 at typical, where pass 3 alone is 0.35 ps short of it.
PASSES = (1, 2, 3)
PERIODIC_METHODS = (("trap", 5e-12, True), ("trap", 3e-12, True), ("gear", 2e-12, False))
# On the fast models trap at 5 ps stops on its time step at ref_in in every
# run, so those start at 3 ps.
FIRST_METHOD = {"ff": 1}

# Nets of the first-edge deck that the periodic deck names differently or lacks
FOREIGN = re.compile(r"^(phb?1[23]|hold|seg)$")


# ------------------------------------------------------------------------------
# Pure parts
# ------------------------------------------------------------------------------

def settled_length(lengths):
    """Settled line from three successive passes that approach it geometrically.

    Aitken's extrapolation. Passes that already agree within a femtosecond,
    or that do not close in monotonically, give the last pass.
    """
    lengths = np.asarray(lengths, dtype=float)
    if lengths.shape != (3,) or not np.all(np.isfinite(lengths)):
        raise measure.MeasureError(f"three finite pass lengths needed, not {lengths}")
    first, second = np.diff(lengths)
    if abs(second) < 1e-15 or first * second <= 0 or abs(second) >= abs(first):
        return float(lengths[-1])
    return float(lengths[-1] + second * second / (first - second))


def pass_lengths(tap0, tap12, period, first_edge, passes=PASSES):
    """Tap 0 to tap 12 of the edge of each reference edge index in passes.

    The tap-0 edge of index n is the first after first_edge + n periods, and
    its tap-12 edge is the one nearest a period later.
    """
    tap0 = np.asarray(tap0, dtype=float)
    tap12 = np.asarray(tap12, dtype=float)
    out = []
    for index in passes:
        entering = tap0[tap0 > first_edge + index * period]
        if entering.size == 0 or tap12.size == 0:
            raise measure.MeasureError(f"no tap-0 or tap-12 edge for pass {index}")
        start = entering[0]
        leaving = tap12[np.argmin(np.abs(tap12 - start - period))]
        if abs(leaving - start - period) > period / 4:
            raise measure.MeasureError(f"pass {index}: no tap-12 edge near one period after "
                                       "tap 0")
        out.append(leaving - start)
    return np.array(out)


def next_vctrl(points, period, low, high):
    """The next vctrl of a secant search on (vctrl, delay) points, and the delay slope.

    The two points nearest the period in delay give the secant, drawn
    through the reciprocal of the delay, which is closer to a straight line
    in vctrl than the delay is (the stage current). The line shortens as
    vctrl rises, so a slope of the wrong sign is an error, and the step
    stays inside the window. The slope is that of the delay between the
    two points.
    """
    if len(points) < 2:
        raise ValueError("two points are needed for a secant")
    near = sorted(points, key=lambda point: abs(point[1] - period))[:2]
    (v1, d1), (v2, d2) = near
    if v1 == v2:
        raise ValueError("the secant points share one vctrl")
    slope = (d2 - d1) / (v2 - v1)
    if not slope < 0:
        raise ValueError(f"line delay does not fall with vctrl (slope {slope:.3e} s/V)")
    rate = (1 / d2 - 1 / d1) / (v2 - v1)
    return float(np.clip(v1 + (1 / period - 1 / d1) / rate, low, high)), float(slope)


def periodic_start(solution):
    """A stored first-edge solution as a start for the periodic deck."""
    return {node: volts for node, volts in solution.items() if not FOREIGN.match(node)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def periodic_line(context, band, vctrl, period):
    """Settled periodic line delay at one point, from a run of PASSES."""
    name = f"periodic_b{band}_v{int(round(vctrl * 1e5)):05d}"
    sub = context.child(name)
    with line._starts_lock:
        stored = line.nearest_start(line._starts.get(line.start_key(context), {}), band, vctrl)
    start = periodic_start(stored) if stored else None
    first_edge = decks.PERIODIC_START
    stop = first_edge + (PASSES[-1] + 1) * period + period / 4
    title = f"lock point, periodic line, band {band}, vctrl {vctrl:.5f} V"
    tries = [(("periodic" if attempt == 0 else f"periodic_retry{attempt}"),
              decks.periodic_deck(band, vctrl, context.vdd, period, stop, title,
                                  ("v(tap0)", "v(tap12)"), start=start,
                                  method=(integration, step, klu and start is not None)),
              spice.setting_text(integration, step, klu and start is not None))
             for attempt, (integration, step, klu)
             in enumerate(PERIODIC_METHODS[FIRST_METHOD.get(spice.model_card(context), 0):])]
    spice.run_tries(sub, tries)
    time, (tap0, tap12) = spice.read_table(sub.workdir / "periodic.txt", 2)
    half = context.vdd / 2
    try:
        lengths = pass_lengths(measure.crossings(time, tap0, half),
                               measure.crossings(time, tap12, half), period, first_edge)
    except measure.MeasureError as error:
        raise spice.SpiceError(f"{name}: {error}") from error
    return settled_length(lengths), lengths


def lock_point(context, freq_hz=667e6):
    """Band and vctrl at which the settled periodic line is one period of freq_hz.

    The band is the one the logic's band search keeps (model bench). The
    first-edge curve of that band, scaled by a periodic share, places the
    first periodic run, and a secant through the periodic runs goes on
    until one lies within TOLERANCE of the period.
    """
    period = 1 / freq_hz
    low, high = line.window(context)
    fast = {}
    band = model_bench.band_search(context, period, high, fast)

    # First-edge curve near vhi
    lower = max(high - FIRST_STEP, low)
    first_edge = [(high, fast[band]), (lower, model_bench.line_delay(context, band, lower))]
    vctrl, _ = next_vctrl([(v, delay * SHARE) for v, delay in first_edge], period, low, high)

    # Periodic runs. The first one's own first-edge delay gives the periodic
    # share, which places the second on the first-edge curve.
    points = []
    trace = []
    for _ in range(PERIODIC_TRIES):
        delay, lengths = periodic_line(context, band, vctrl, period)
        points.append((vctrl, delay))
        trace.append({"vctrl": vctrl, "line_s": delay, "passes_s": lengths.tolist()})
        if abs(delay - period) <= TOLERANCE and len(points) > 1:
            break
        if len(points) == 1:
            share = delay / model_bench.line_delay(context, band, vctrl)
            other = min((point for point in first_edge if abs(point[0] - vctrl) > 1e-3),
                        key=lambda point: abs(point[0] - vctrl))
            guide = [(vctrl, delay), (other[0], other[1] * share)]
            if abs(delay - period) <= TOLERANCE:
                _, slope = next_vctrl(guide, period, low, high)
                break
            vctrl, _ = next_vctrl(guide, period, low, high)
        else:
            vctrl, _ = next_vctrl(points, period, low, high)
    else:
        raise spice.SpiceError(f"band {band}: no periodic line within "
                               f"{TOLERANCE * 1e12:.0f} ps of {period * 1e12:.1f} ps after "
                               f"{PERIODIC_TRIES} runs: {points}")
    if len(points) > 1:
        _, slope = next_vctrl(points, period, low, high)
    return {"band": int(band), "vctrl": float(vctrl), "vlo": float(low), "vhi": float(high),
            "period": period, "line_s": float(delay), "slope_s_per_v": float(slope),
            "first_edge_vhi_s": {int(b): float(d) for b, d in fast.items()},
            "trace": trace}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--freq", type=float, default=667e6, help="reference, Hz")
    args = parser.parse_args(argv)

    try:
        context = spice.Context("lockpoint", args.corner, args.wire_scale)
        point = lock_point(context, args.freq)
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"lock point failed: {error}", file=sys.stderr)
        return 1

    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.5f}")
    print(f"line_ps = {point['line_s'] * 1e12:.3f}")
    print(f"slope_ps_per_mv = {point['slope_s_per_v'] * 1e9:.4f}")
    print(f"periodic_runs = {len(point['trace'])}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    (context.workdir / "lockpoint.json").write_text(json.dumps(point, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
