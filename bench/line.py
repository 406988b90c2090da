#!/usr/bin/env python3
# ==============================================================================
# line.py : delay line tuning range and band overlap
# ==============================================================================
"""Line delay against vctrl for every band, between the bias block's vlo and vhi.

By default each delay is that of the first edge through a line that rests
at its DC point, one short run a point. With --periodic it is that of an
edge of a periodic reference once the line has settled into the state a
locked loop holds, in runs whose vctrl and band pins are stepped by a
digital sequencer that counts edges at tap 12. The first edge runs about 4%
slow in the bands whose band capacitors are switched in, and the periodic
runs cost about twice the CPU. Every block around the line is the
project's transistor cell.
"""
import argparse
import hashlib
import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import decks, measure, spice  # noqa: E402

BANDS = decks.BANDS

# Periodic run
EDGES = 3              # tap 12 edges a segment
TOLERANCE = 0.002      # last two edges of a segment
EDGE_BOUND = 15e-9     # longest period of any corner, for the run's time limit

# The OSDI model has no Newton limiting, and at ff the time step of a 5 ps run
# collapsed to nothing, so a failed run is tried again on a shorter step. trap
# at 5 ps is within 0.05% of a 1 ps step on band 2 at typical.
METHODS = (("trap", 5e-12), ("trap", 3e-12), ("gear", 2e-12))

# First-edge runs
# From zero the operating point of the first-edge deck takes direct Newton and
# then dynamic gmin stepping, about 1500 iterations, because the OSDI model has
# no Newton limiting. Started from the solution of another band or vctrl of
# the same corner it converges in under ten, and then also under KLU, which
# finds no operating point from zero. The first run of a process pays the full
# search, and every later one starts from the nearest solution held here.
_starts = {}
_starts_lock = threading.Lock()

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def window(context):
    _, figures = spice.run(context, "window", decks.WINDOW)
    low, high = figures.get("window_lo"), figures.get("window_hi")
    if low is None or high is None or not 0 < low < high < context.vdd:
        raise spice.SpiceError(f"control window not read: {figures}")
    return low, high


def plan(bands, levels):
    """Segments of one run: every band at one level, then every band at the next.

    vctrl steps once a level, because the bias takes several periods to
    follow a step, and the bands run back and forth so that each level
    starts on the band the last one ended on.
    """
    segments = []
    for index, level in enumerate(levels):
        order = bands if index % 2 == 0 else bands[::-1]
        segments += [(band, level) for band in order]
    return segments


def with_settling(segments):
    """The segments, each one that starts a run or a new vctrl run twice.

    Returns the segments and whether each is reported. The first of a pair
    takes the line from rest, or the bias from its step, and is not reported.
    """
    steps, report = [], []
    for index, segment in enumerate(segments):
        if index == 0 or segment[1] != segments[index - 1][1]:
            steps.append(segment)
            report.append(False)
        steps.append(segment)
        report.append(True)
    return steps, report


def edge_delays(start, stop):
    """Delay of each edge from start to stop, the edges paired by count.

    The line starts at rest and the ring starts cleanly, so the k-th rising
    edge at stop belongs to the k-th at start, even while the line holds two
    edges, as it can for the first edge from rest. The run may end with one
    edge inside the line.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if stop.size == 0 or not 0 <= start.size - stop.size <= 1:
        raise measure.MeasureError(f"{start.size} edges into the line and {stop.size} out")
    out = stop - start[:stop.size]
    if np.any(out <= 0):
        raise measure.MeasureError("an edge leaves the line before it enters")
    return out


def segment_of(time, seg, moments):
    """Segment index at each moment, or -1 while the sequencer is stepping."""
    level = np.interp(moments, time, seg)
    index = np.rint(level)
    return np.where(np.abs(level - index) < 0.1, index, -1).astype(int)


def settled(delays, tolerance=TOLERANCE):
    """The last delay, once it lies within tolerance of the one before."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2:
        raise measure.MeasureError(f"{delays.size} whole edges in the segment, two needed")
    last, before = delays[-1], delays[-2]
    if abs(last - before) > tolerance * last:
        raise measure.MeasureError(f"delay still moving: {before * 1e12:.2f} then "
                                   f"{last * 1e12:.2f} ps")
    return float(last)


def segment_figures(time, ref, tap0, tap11, tap12, seg, level, segments, after=0.0,
                    report=None):
    """Settled delays of the segments of one run that report marks.

    Edges before after are left out.
    """
    edges = {}
    for name, wave in (("ref", ref), ("tap0", tap0), ("tap11", tap11), ("tap12", tap12)):
        found = measure.crossings(time, wave, level)
        edges[name] = found[found > after]
    line_delay = edge_delays(edges["tap0"], edges["tap12"])
    count = line_delay.size
    stage12 = edge_delays(edges["tap11"], edges["tap12"])
    stage0 = edge_delays(edges["ref"], edges["tap0"])
    if stage12.size != count or stage0.size < count:
        raise measure.MeasureError("tap 11 or the receiver lost an edge")
    stage0 = stage0[:count]

    # A lost pulse pairs an edge with its neighbour, a period away, which no
    # longer reads as twelve stages.
    if np.any(line_delay < 6 * stage12) or np.any(line_delay > 20 * stage12):
        raise measure.MeasureError("an edge out of the line paired with another edge in")
    entered = segment_of(time, seg, edges["tap0"][:count])
    left = segment_of(time, seg, edges["tap12"])
    whole = (entered == left) & (entered >= 0)

    out = []
    for index, (band, vctrl) in enumerate(segments):
        if report is not None and not report[index]:
            continue
        mine = np.nonzero(whole & (entered == index))[0]
        if mine.size < 2:
            raise measure.MeasureError(f"segment {index} (band {band}, {vctrl:.4f} V) holds "
                                       f"{mine.size} whole edges")
        try:
            delay = settled(line_delay[mine])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band} at {vctrl:.4f} V: {error}") from error
        last = mine[-1]
        out.append({"band": band, "vctrl": vctrl,
                    "line_ps": delay * 1e12,
                    "stage0_ps": float(stage0[last]) * 1e12,
                    "stage12_ps": float(stage12[last]) * 1e12,
                    "period_ps": float(edges["tap0"][last] - edges["tap0"][last - 1]) * 1e12,
                    "edges_ps": [round(float(d) * 1e12, 3) for d in line_delay[mine]]})
    return out


def run_segments(context, name, segments):
    """One periodic run through the segments.

    The first segment, and each that steps vctrl, runs twice (with_settling).
    The PFD's flip-flops leave the operating point of this deck without a
    solution under KLU from zero. A first-edge solution of the same process,
    where there is one, starts the operating point, and the first try then
    runs under KLU (b0 at vhi, typical: 78 instead of 107 CPU-s, the same
    delay). Its retries keep the default solver.
    """
    sub = context.child(name)
    steps, report = with_settling(segments)
    limit = decks.LINE_START + len(steps) * EDGES * EDGE_BOUND
    title = f"line bench, {len(segments)} segments from band {segments[0][0]}"
    with _starts_lock:
        start = nearest_start(_starts.get(start_key(context), {}), *segments[0])
    tries = [("line" if attempt == 0 else f"line_retry{attempt}",
              decks.line_deck(steps, context.vdd, title, EDGES, limit, max_step,
                              klu=start is not None and attempt == 0,
                              integration=integration, start=start),
              spice.setting_text(integration, max_step, start is not None and attempt == 0))
             for attempt, (integration, max_step) in enumerate(METHODS)]
    spice.run_tries(sub, tries, stopped=True)
    time, (ref, tap0, tap11, tap12, seg) = spice.read_table(sub.workdir / "line.txt", 5)
    try:
        return segment_figures(time, ref, tap0, tap11, tap12, seg, context.vdd / 2, steps,
                               after=decks.LINE_START, report=report)
    except measure.MeasureError as failure:
        raise spice.SpiceError(f"{name}: {failure}") from failure


def delay_point(context, band, vctrl):
    name = f"b{band}_v{int(round(vctrl * 1e4)):04d}"
    return run_segments(context, name, [(band, vctrl)])[0]


def start_key(context):
    """Solutions are shared only between runs of the same header and cells."""
    text = context.header.read_text() + context.netlist.read_text()
    return hashlib.sha256(text.encode()).hexdigest()


def nearest_start(solutions, band, vctrl):
    """The stored solution of the same band nearest in vctrl, else of the nearest band."""
    if not solutions:
        return None
    key = min(solutions, key=lambda point: (abs(point[0] - band), abs(point[1] - vctrl)))
    return solutions[key]


def first_edge_point(context, band, vctrl):
    """Delay of the first edge through the line from rest, one short run."""
    name = f"first_b{band}_v{int(round(vctrl * 1e4)):04d}"
    sub = context.child(name)
    title = f"line bench, first edge, band {band}, vctrl {vctrl:.4f} V"
    stored = start_key(context)
    with _starts_lock:
        start = nearest_start(_starts.get(stored, {}), band, vctrl)

    # A run from a stored start that fails is tried again from zero under the
    # default solver.
    step = decks.FIRST_EDGE_STEP
    from_zero = (decks.first_edge_deck(band, vctrl, context.vdd, title),
                 spice.setting_text("trap", step))
    if start is None:
        tries = [("line", *from_zero)]
    else:
        tries = [("line", decks.first_edge_deck(band, vctrl, context.vdd, title, start=start,
                                                klu=True),
                  spice.setting_text("trap", step, True) + " from a stored start"),
                 ("line_retry1", *from_zero)]
    used = spice.run_tries(sub, tries, stopped=True)
    try:
        solution = decks.initial_solution((sub.workdir / f"{used}.log").read_text())
    except ValueError as error:
        raise spice.SpiceError(f"{name}: {error}") from error
    with _starts_lock:
        _starts.setdefault(stored, {})[(band, vctrl)] = decks.start_nodes(solution)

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
    parser.add_argument("--jobs", type=int, default=1,
                        help="runs in parallel, each with its share of the bands")
    parser.add_argument("--periodic", action="store_true",
                        help="time settled edges of a periodic reference, about twice the CPU")
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    try:
        context = spice.Context("line", args.corner, args.wire_scale)
        low, high = window(context)
        levels = list(np.linspace(high, low, max(args.points, 2)))
        levels[0], levels[-1] = high, low
        spice.progress("line", f"window {low:.4f} to {high:.4f} V, {BANDS} bands at {len(levels)} levels")
        if args.periodic:
            # One first-edge run gives the periodic runs their start.
            first_edge_point(context, 0, levels[0])
            groups = [[int(band) for band in part]
                      for part in np.array_split(range(BANDS), max(min(args.jobs, BANDS), 1))]
            with ThreadPoolExecutor(max_workers=len(groups)) as pool:
                runs = pool.map(lambda bands: run_segments(
                    context, f"bands{bands[0]}to{bands[-1]}", plan(bands, levels)), groups)
                points = [point for run in runs for point in run]
        else:
            # The first run finds its operating point alone, and the rest start from it.
            jobs = [(band, level) for band in range(BANDS) for level in levels]
            points = [first_edge_point(context, *jobs[0])]
            spice.progress("line", "first operating point found, the other runs start from it")
            with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
                points += pool.map(lambda job: first_edge_point(context, *job), jobs[1:])
        result = figures_from(points, low, high)
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    at_fast = next(p for p in points if p["band"] == 0 and p["vctrl"] == high)
    print(f"vlo_v = {low:.4f}")
    print(f"vhi_v = {high:.4f}")
    for band in range(BANDS):
        for end, level in (("lo", low), ("hi", high)):
            point = next(p for p in points if p["band"] == band and p["vctrl"] == level)
            print(f"delay_b{band}_{end}_ns = {point['line_ps'] / 1e3:.4f}")
    print(f"fmin_mhz = {result['fmin_mhz']:.2f}")
    print(f"fmax_mhz = {result['fmax_mhz']:.2f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")
    print(f"overlap_min_band = {result['overlap_min_band']}")
    print(f"stage0_ps = {at_fast['stage0_ps']:.2f}")
    print(f"stage12_ps = {at_fast['stage12_ps']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"The bands at {context.corner} reach {result['fmin_mhz']:.0f} to {result['fmax_mhz']:.0f} MHz "
          f"with at least {result['overlap_min_pct']:.1f}% overlap between neighbours.",
          file=sys.stderr)
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "vlo": low, "vhi": high, "points": points}
    for path in [context.workdir / "line.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
