#!/usr/bin/env python3
# ==============================================================================
# refloss.py : missing reference on the whole IP
# ==============================================================================
"""The whole IP and its logic with a reference that stops, held low in one run and high in the other.

Prints detect_ns, out_rail_v, idd_ua and bias_off_ns for each run, from the
last rising reference edge to ref_lost, from clk_out to its rail over the
hold, from the supply at the end, and from ref_lost to the fall of bias_en.
"""
import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

CYCLES = 4              # reference periods before the stop
TAIL = 34e-9            # longest run after the stop, past the slowest detection
HOLD_DELAY = 1e-9       # from ref_lost to the start of the hold window
HOLD_MIN = 2e-9         # shortest hold window that is judged
IDD_WINDOW = 1e-9       # supply current averaged over the end of the run
HOLD = HOLD_DELAY + HOLD_MIN + 0.5e-9   # run on after ref_lost rises
# A run that stops on its time step is tried again with gear at 2 ps and the default solver
SETTINGS = (("trap", 3e-12, True), ("gear", 2e-12, False))
RUN_TIMEOUT = 2 * 3600  # wall seconds for one run


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse(time, ref_buf, ref_lost, clk_out, supply, vdd, bias_en=None):
    """Detection time, distance of clk_out from its rail over the hold, end current.

    With bias_en, the time from ref_lost to the bias turning off is added.
    bias_en must have been high before ref_lost rose and low from then on.
    """
    half = vdd / 2
    edges, lost = measure.loss_detection(time, ref_buf, ref_lost, vdd)
    detect = lost - edges[-1]
    off = None
    if bias_en is not None:
        if not np.any(bias_en[time < lost] > half):
            raise measure.MeasureError("bias_en never rose while the reference ran")
        falls = measure.crossings(time, bias_en, half, "fall")
        falls = falls[falls > edges[0]]
        if falls.size == 0 or falls[-1] < lost - 0.5e-9 or bias_en[-1] > half:
            raise measure.MeasureError("bias_en did not fall with ref_lost")
        off = falls[-1] - lost

    hold = time >= lost + HOLD_DELAY
    if time[-1] - (lost + HOLD_DELAY) < HOLD_MIN:
        raise measure.MeasureError("the run ends too soon after ref_lost to judge the hold")
    rail = vdd if clk_out[-1] > half else 0.0
    out_rail = float(np.max(np.abs(clk_out[hold] - rail)))
    idd = measure.average_power(time, supply, vdd, time[-1] - IDD_WINDOW, time[-1]) / vdd
    result = {"detect_ns": detect * 1e9, "out_rail_v": out_rail, "out_level": int(rail > 0),
              "idd_ua": idd * 1e6}
    if off is not None:
        result["bias_off_ns"] = off * 1e9
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_case(context, program, period, level):
    name = "high" if level else "low"
    sub = context.child(name)
    # a detector that never trips is a result, and no other step would change it
    tries = [("refloss" if attempt == 0 else f"refloss_retry{attempt}",
              decks.refloss_deck(context.vdd, period, CYCLES, level, TAIL, HOLD,
                                 f"refloss bench, reference stopped {name}", program, setting),
              spice.setting_text(*setting))
             for attempt, setting in enumerate(SETTINGS)]
    spice.run_tries(sub, tries, again=lambda error: "stop condition" not in str(error),
                    timeout=RUN_TIMEOUT, stopped=True)
    time, (ref_buf, ref_lost, clk_out, current, _, bias_en) = spice.read_table(
        sub.workdir / "refloss.txt", len(decks.REFLOSS_PROBES))
    # ngspice gives a source's current into its + node, so the supply draw is -i(Vdd)
    return analyse(time, ref_buf, ref_lost, clk_out, -current, context.vdd, bias_en)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--freq-mhz", type=float, default=667.0)
    parser.add_argument("--band", type=int, default=0, help="band override that the logic writes")
    parser.add_argument("--json", type=Path, default=None)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    args = parser.parse_args(argv)

    context = spice.Context("refloss", args.corner, args.wire_scale)
    period = 1e-6 / args.freq_mhz
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    program = spice.load_bench("lock").compile_logic(context.workdir, args.band)
    spice.progress("refloss", "whole IP and its logic, reference stopped low and high, two runs side by side")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda level: run_case(context, program, period, level), (0, 1)))
    results = {}
    for level, result in enumerate(runs):
        results["high" if level else "low"] = result
        print(f"stopped_level = {level}")
        for key in ("detect_ns", "out_rail_v", "idd_ua", "bias_off_ns"):
            print(f"{key} = {result[key]:.4g}")
        print(f"out_level = {result['out_level']}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s = {cpu:.1f}")
    low, high = results["low"], results["high"]
    print(f"With the reference stopped, ref_lost rises {low['detect_ns']:.1f} and {high['detect_ns']:.1f} ns "
          f"after the last edge (stopped low and high), clk_out rests within "
          f"{max(low['out_rail_v'], high['out_rail_v']) * 1e3:.2f} mV of its rail and the IP draws "
          f"{max(low['idd_ua'], high['idd_ua']):.0f} uA.", file=sys.stderr)
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "band": args.band, "period_ns": period * 1e9, "runs": results}
    for path in [context.workdir / "refloss.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1))


if __name__ == "__main__":
    main()
