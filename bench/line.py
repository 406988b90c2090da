#!/usr/bin/env python3
# ==============================================================================
# line.py : delay line tuning range and band overlap
# ==============================================================================
"""Line delay against vctrl for every band, between the bias block's vlo and vhi.

Prints fmin_mhz, fmax_mhz, overlap_min_pct, the window and the stage 0 and
stage 12 delays. Every block around the line is the project's transistor
cell, and vctrl is the only ideal source inside the loop's boundary.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

BANDS = decks.BANDS

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def window(context):
    _, figures = spice.run(context, "window", decks.WINDOW)
    low, high = figures.get("window_lo"), figures.get("window_hi")
    if low is None or high is None or not 0 < low < high < context.vdd:
        raise spice.SpiceError(f"control window not read: {figures}")
    return low, high


def delay_point(context, band, vctrl):
    name = f"b{band}_v{int(round(vctrl * 1e4)):04d}"
    sub = context.child(name)
    deck = decks.line_deck(band, vctrl, context.vdd, f"line bench, band {band}, vctrl {vctrl:.4f} V")
    spice.run(sub, "line", deck, stopped=True)
    time, (ref, tap0, tap11, tap12) = spice.read_table(sub.workdir / "line.txt", 4)
    half = context.vdd / 2
    edges = {name: measure.crossings(time, wave, half)
             for name, wave in (("ref", ref), ("tap0", tap0), ("tap11", tap11), ("tap12", tap12))}
    for key, value in edges.items():
        if value.size == 0:
            raise spice.SpiceError(f"{name}: no rising edge on {key}")
    return {"band": band, "vctrl": vctrl,
            "line_ps": float(edges["tap12"][0] - edges["tap0"][0]) * 1e12,
            "stage0_ps": float(edges["tap0"][0] - edges["ref"][0]) * 1e12,
            "stage12_ps": float(edges["tap12"][0] - edges["tap11"][0]) * 1e12}


def figures_from(points, low, high):
    """Range and overlap figures from the delays at vlo and vhi of every band."""
    slow = {p["band"]: p["line_ps"] for p in points if p["vctrl"] == low}
    fast = {p["band"]: p["line_ps"] for p in points if p["vctrl"] == high}
    bands = sorted(set(slow) & set(fast))
    if bands != list(range(BANDS)):
        raise ValueError(f"delays missing for bands {sorted(set(range(BANDS)) - set(bands))}")
    for band in bands:
        if not fast[band] < slow[band]:
            raise ValueError(f"band {band}: delay does not fall from vlo to vhi")
    overlaps = [100 * (slow[b] / fast[b + 1] - 1) for b in bands[:-1]]
    return {"fmin_mhz": 1e6 / slow[BANDS - 1],
            "fmax_mhz": 1e6 / fast[0],
            "overlap_min_pct": min(overlaps),
            "overlap_min_band": int(np.argmin(overlaps))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--points", type=int, default=2,
                        help="vctrl points a band, vlo and vhi included")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("line", args.corner, args.wire_scale)
    low, high = window(context)
    levels = list(np.linspace(low, high, max(args.points, 2)))
    levels[0], levels[-1] = low, high
    jobs = [(band, level) for band in range(BANDS) for level in levels]
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        points = list(pool.map(lambda job: delay_point(context, *job), jobs))

    result = figures_from(points, low, high)
    at_fast = next(p for p in points if p["band"] == 0 and p["vctrl"] == high)
    print(f"vlo_v = {low:.4f}")
    print(f"vhi_v = {high:.4f}")
    for band in range(BANDS):
        for p in points:
            if p["band"] == band and p["vctrl"] in (low, high):
                end = "lo" if p["vctrl"] == low else "hi"
                print(f"delay_b{band}_{end}_ns = {p['line_ps'] / 1e3:.4f}")
    print(f"fmin_mhz = {result['fmin_mhz']:.2f}")
    print(f"fmax_mhz = {result['fmax_mhz']:.2f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")
    print(f"overlap_min_band = {result['overlap_min_band']}")
    print(f"stage0_ps = {at_fast['stage0_ps']:.2f}")
    print(f"stage12_ps = {at_fast['stage12_ps']:.2f}")
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "vlo": low, "vhi": high, "points": points}
    for path in [context.workdir / "line.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1))


if __name__ == "__main__":
    main()
