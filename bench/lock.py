#!/usr/bin/env python3
# ==============================================================================
# lock.py : closed loop on transistors, from preset to lock
# ==============================================================================
"""The whole IP in ngspice: band search by line probes, then the closed loop.

Prints locked, phase_error_ps, out_cycles and power_mw, with the preset
band, the initial phase error, the settling cycle and the CPU time of the
closed-loop run.
"""
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

TOLERANCE = 1e-12     # settled error band
HOLD = 16             # cycles inside the band to count as settled
COUNT_PERIODS = 10    # locked periods over which edges and power are taken
START_SHORT = 0.9     # line length at vhi, as a share of the period, in the preset band
MAX_STEPS = (2e-12, 1e-12)  # a failed closed-loop run is tried once more at half the step


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def line_delay(context, band, vctrl):
    sub = context.child(f"probe_b{band}")
    deck = decks.line_deck(band, vctrl, context.vdd, f"lock bench, band {band} probe at vhi")
    spice.run(sub, "line", deck, stopped=True)
    time, (_, tap0, _, tap12) = spice.read_table(sub.workdir / "line.txt", 4)
    half = context.vdd / 2
    start = measure.crossings(time, tap0, half)
    stop = measure.crossings(time, tap12, half)
    if start.size == 0 or stop.size == 0:
        raise spice.SpiceError(f"band {band} probe: no edge through the line")
    return stop[0] - start[0]


def search_band(context, vhi, period):
    """Band 0 upward at vhi; keep the band below the first that reads long.

    Long here means more than 0.9 of a period, so that the loop starts with at
    least 10% of a period to correct.
    """
    for band in range(decks.BANDS):
        delay = line_delay(context, band, vhi)
        print(f"probe_b{band}_ns = {delay * 1e9:.4f}")
        if delay > START_SHORT * period:
            if band == 0:
                raise spice.SpiceError("band 0 reads long at vhi: reference too slow for every band")
            return band - 1
    return decks.BANDS - 1


# ------------------------------------------------------------------------------
# Lock analysis
# ------------------------------------------------------------------------------

def analyse(time, tap0, tap12, clk_out, supply, vdd, period, enable):
    """Per-cycle error from tap 0 to tap 12, settling, count and power."""
    half = vdd / 2
    ref_edges = measure.crossings(time, tap0, half)
    fb_edges = measure.crossings(time, tap12, half)
    ref_edges = ref_edges[ref_edges > enable + period]
    if ref_edges.size < HOLD + COUNT_PERIODS + 2:
        raise measure.MeasureError("too few reference edges after enable")
    errors = measure.lag(ref_edges, fb_edges, period)
    if errors.size != ref_edges.size:
        raise measure.MeasureError("a tap-0 edge has no tap-12 edge within half a period")

    result = {"initial_error_pct": 100 * abs(errors[0]) / period,
              "errors_ps": (errors * 1e12).tolist(),
              "edges_ns": (ref_edges * 1e9).tolist()}
    settle = measure.settled_index(errors, TOLERANCE, HOLD)
    held = False
    if settle is not None:
        tail = errors[settle:]
        held = bool(np.all(np.abs(tail - tail[:HOLD].mean()) <= TOLERANCE))
        result["settle_cycles"] = settle
        result["phase_error_ps"] = abs(float(tail.mean())) * 1e12
        result["phase_error_signed_ps"] = float(tail.mean()) * 1e12
    start_index = (settle or 0) + HOLD
    enough = settle is not None and start_index + COUNT_PERIODS < ref_edges.size
    result["locked"] = int(held and enough)
    if enough:
        start = ref_edges[start_index]
        stop = start + COUNT_PERIODS * period
        out_edges = measure.crossings(time, clk_out, half)
        result["out_cycles"] = measure.count_between(out_edges, start, stop)
        result["power_mw"] = measure.average_power(time, supply, vdd, start, stop) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--freq-mhz", type=float, default=667.0)
    parser.add_argument("--cycles", type=int, default=75, help="cycle limit of the closed loop")
    parser.add_argument("--band", type=int, default=None, help="skip the search and use this band")
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("lock", args.corner, args.wire_scale)
    period = 1e-6 / args.freq_mhz
    _, window = spice.run(context, "window", decks.WINDOW)
    vhi = window["window_hi"]
    settle, _ = spice.run(context, "settle", decks.SETTLE.replace("{vhi}", f"{vhi:.5f}"))
    start = decks.initial_conditions(settle)
    if len(start) < 20:
        raise spice.SpiceError(f"settle deck gave only {len(start)} bias and pump nets")
    band = args.band if args.band is not None else search_band(context, vhi, period)
    print(f"preset_band = {band}")

    release = decks.RAMP + 3 * period
    enable = release + period
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for max_step in MAX_STEPS:
        deck = decks.lock_deck(band, context.vdd, vhi, period, args.cycles, release, enable,
                               f"lock bench, band {band}, {args.freq_mhz:.1f} MHz", max_step,
                               start)
        try:
            spice.run(context, "loop", deck)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or max_step == MAX_STEPS[-1]:
                raise
            print(f"note: {error}; again with a {max_step / 2 * 1e12:.0f} ps step", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (tap0, tap12, clk_out, vctrl, current) = spice.read_table(
        context.workdir / "lock.txt", len(decks.LOCK_PROBES))
    # ngspice gives a source's current into its + node, so the supply draw is -i(Vdd)
    result = analyse(time, tap0, tap12, clk_out, -current, context.vdd, period, enable)

    print(f"cpu_s = {cpu:.1f}")
    print(f"initial_error_pct = {result['initial_error_pct']:.2f}")
    for key in ("settle_cycles", "phase_error_signed_ps", "phase_error_ps", "out_cycles", "power_mw"):
        if key in result:
            print(f"{key} = {result[key]:.4g}")
    print(f"locked = {result['locked']}")
    step = max(1, time.size // 4000)
    result.update({"corner": context.corner, "band": band, "period_ns": period * 1e9,
                   "wire_scale": context.values["wire_scale"],
                   "time_ns": (time[::step] * 1e9).tolist(),
                   "vctrl_v": vctrl[::step].tolist()})
    for path in [context.workdir / "lock.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))


if __name__ == "__main__":
    main()
