#!/usr/bin/env python3
# ==============================================================================
# lock.py : closed loop on transistors, from preset to lock
# ==============================================================================
"""The whole IP in ngspice: band search by line probes, then the closed loop.

The loop starts from the DC point of the whole IP with the reference held
and the control pins at the logic's reset values. Prints locked,
phase_error_ps, out_cycles and power_mw, with the operating point, the
preset band, the initial phase error, the settling cycle and the CPU time of
the closed-loop run.
"""
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

TOLERANCE = 1e-12           # settled error band
HOLD = 16                   # cycles inside the band to count as settled
COUNT_PERIODS = 10          # locked periods over which edges and power are taken
START_ERROR = 0.10          # least phase error at the start, as a share of the period
PROBE_MARGIN = 0.02         # line in the IP against the probe deck, as a share of the period
PUMP_TOLERANCE = 2e-3       # bias and pump nets, whole IP against the pump alone, volts
MAX_STEPS = (2e-12, 1e-12)  # a failed closed-loop run is tried once more at half the step
LOOP_TIMEOUT = 4 * 3600     # wall seconds, since one closed-loop run can pass an hour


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


def pick_band(delays, period):
    """The band with the longest line at vhi that still leaves START_ERROR to correct.

    delays holds the line at vhi of bands 0 upward. The probe deck carries
    slightly different loads from the IP, so PROBE_MARGIN is kept in hand.
    """
    limit = (1 - START_ERROR - PROBE_MARGIN) * period
    short = [band for band, delay in enumerate(delays) if delay <= limit]
    if not short:
        raise spice.SpiceError("every band reads long at vhi: reference too slow for the line")
    return max(short, key=lambda band: delays[band])


def search_band(context, vhi, period):
    """Probe bands 0 upward at vhi until one reads long, then pick among them."""
    delays = []
    for band in range(decks.BANDS):
        delay = line_delay(context, band, vhi)
        print(f"probe_b{band}_ns = {delay * 1e9:.4f}")
        delays.append(delay)
        if delay > (1 - START_ERROR - PROBE_MARGIN) * period:
            break
    return pick_band(delays, period)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def operating_point(context, band):
    """DC point of the whole IP in reset, and its pump against the pump alone."""
    deck = decks.operating_deck(band, context.vdd, f"lock bench, operating point in band {band}")
    text, figures = spice.run(context, "op", deck)
    for name in ("op_vctrl", "op_x", "op_clk_out", "op_ref_lost", "op_idd"):
        if name not in figures:
            raise spice.SpiceError(f"operating point: {name} was not printed")
    whole = decks.node_voltages(text)
    alone_text, _ = spice.run(context, "pump_alone",
                              decks.pump_deck(figures["op_vctrl"], "lock bench, pump alone"))
    nets = decks.pump_differences(decks.node_voltages(alone_text), whole)
    worst = max(nets, key=lambda name: abs(nets[name][1] - nets[name][0]))
    deviation = nets[worst][1] - nets[worst][0]
    print(f"op_vctrl_v = {figures['op_vctrl']:.4f}")
    print(f"op_ref_lost_v = {figures['op_ref_lost']:.4f}")
    print(f"op_clk_out_v = {figures['op_clk_out']:.4f}")
    print(f"op_idd_ua = {figures['op_idd'] * 1e6:.1f}")
    print(f"op_pump_nets = {len(nets)}")
    print(f"op_pump_dev_mv = {deviation * 1e3:.3f}")
    print(f"note: largest pump or bias difference on {worst}", file=sys.stderr)
    if abs(deviation) > PUMP_TOLERANCE:
        raise spice.SpiceError(f"operating point: {worst} is {deviation * 1e3:.1f} mV off the pump alone")
    if figures["op_ref_lost"] < 0.9 * context.vdd:
        raise spice.SpiceError("operating point: ref_lost is low with the reference held")
    return figures


# ------------------------------------------------------------------------------
# Lock analysis
# ------------------------------------------------------------------------------

def analyse(time, tap0, tap12, clk_out, supply, vdd, period, enable):
    """Per-cycle error from tap 0 to tap 12, settling, count and power."""
    half = vdd / 2
    all_edges = measure.crossings(time, tap0, half)
    fb_edges = measure.crossings(time, tap12, half)
    before = all_edges[all_edges < enable]
    ref_edges = all_edges[all_edges > enable + period]
    if before.size == 0:
        raise measure.MeasureError("no reference edge before enable")
    if ref_edges.size < HOLD + COUNT_PERIODS + 2:
        raise measure.MeasureError("too few reference edges after enable")
    start_error = measure.lag(before[-1:], fb_edges, period)
    errors = measure.lag(ref_edges, fb_edges, period)
    if start_error.size != 1 or errors.size != ref_edges.size:
        raise measure.MeasureError("a tap-0 edge has no tap-12 edge within half a period")

    # the start error is taken at the last edge before the PFD can act
    result = {"initial_error_pct": 100 * abs(start_error[0]) / period,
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
    band = args.band if args.band is not None else search_band(context, vhi, period)
    print(f"preset_band = {band}")
    operating_point(context, band)

    release = decks.REF_START + 3 * period
    enable = release + period
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for max_step in MAX_STEPS:
        deck = decks.lock_deck(band, context.vdd, period, args.cycles, release, enable,
                               f"lock bench, band {band}, {args.freq_mhz:.1f} MHz", max_step)
        try:
            spice.run(context, "loop", deck, timeout=LOOP_TIMEOUT)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or max_step == MAX_STEPS[-1]:
                raise
            print(f"note: {error}; again with a {max_step / 2 * 1e12:.0f} ps step", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (tap0, tap12, clk_out, vctrl, current, _) = spice.read_table(
        context.workdir / "lock.txt", len(decks.LOCK_PROBES))
    # ngspice gives a source's current into its + node, so the supply draw is -i(Vdd)
    result = analyse(time, tap0, tap12, clk_out, -current, context.vdd, period, enable)

    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / args.cycles:.2f}")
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
    if result["initial_error_pct"] < 100 * START_ERROR:
        raise spice.SpiceError(f"the loop started only {result['initial_error_pct']:.1f}% of a period "
                               "from lock")


if __name__ == "__main__":
    main()
