#!/usr/bin/env python3
# ==============================================================================
# mismatch.py : phase spacing, duty and spur over fixed seeds
# ==============================================================================
"""Phase spacing, output duty and spur of the loaded line and output path over mismatch seeds.

Every seed runs one transient at the corner's lock point, with vctrl held.
Its line-length error is scaled out of the edges, and a seed whose line is
more than RERUN_LIMIT off runs once more at a vctrl corrected by the lock
point's slope.
"""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import lockpoint  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402

SEEDS = tuple(range(1, 21))
FREQ = 667e6
RERUN_LIMIT = 5e-12

# The loop settles with tap 12 late by the static phase error, which shows in
# the spacing from ph0 to ph1 alone. This bench cannot measure it, so it
# takes the design target of the static-error budget. The lock runs of the
# lock bench all settle with tap 12 late (positive skew), hence the sign.
STATIC_ERROR = 2.5e-12

# From the DC point the stage bias settles behind the running line with the
# bias lag (1.3 ns at typical, 4.2 ns at slow), so each pass moves less than
# the one before by a nearly constant ratio. Every run measures passes 1 to
# MEASURED, and the edges of the last two are extrapolated to the settled
# line with the ratio that the line length shows over the last three. The
# nominal run goes on one pass further, and its settled spacing must stay
# within PERIODIC_LIMIT. Near 0.02 ps is typical, but at slow the edges of
# successive passes scatter by about 0.03 ps on the 3 ps step, which the
# extrapolation raises to about 0.1 ps, so the limit sits well above that
# and well below the 2 ps of the spacing row.
MEASURED = 3
PERIODIC_LIMIT = 0.25e-12
SETTLED_LENGTH = 0.05e-12   # passes closer than this are taken as settled
RATIO_LIMIT = 0.9
METHODS = (("trap", 3e-12, True), ("trap", 2e-12, True), ("gear", 2e-12, False))
RUN_TIMEOUT = 1200          # seconds; a stalled operating point moves on to the next try

# A mismatch run must move the edges against the nominal run and against
# every other seed by more than this, or the seed did not reach the deck.
DISTINCT = 0.01e-12

TAP_PROBES = tuple(f"v(tap{k})" for k in range(13))
PROBES = (*TAP_PROBES, *decks.PHASE_PROBES, "v(clk_out)", "v(ref_lost)")
SEED_OPTION = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Edges of one pass
# ------------------------------------------------------------------------------

def first_after(edges, moment, within, what):
    """The first edge after moment, which must come within the given time."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > moment]
    if later.size == 0 or later[0] > moment + within:
        raise measure.MeasureError(f"no {what} edge within {within * 1e12:.0f} ps of "
                                   f"{moment * 1e9:.4f} ns")
    return float(later[0])


def pass_edges(taps, phases, rising, falling, period, start, outputs=True):
    """Tap, phase and output edges of the pass whose tap-0 edge is the first after start.

    taps holds the rising edges of taps 0 to 12, phases those of ph0 to
    ph11, and rising and falling the edges of clk_out. Entries 1 to 12 of
    each result belong to the tap of that number, where ph0 is tap 12's
    buffer, and an output edge belongs to the phase that opens its window:
    clk_out rises on the odd phases and falls on the even ones. Without
    outputs only the taps are taken, and phases and outputs are NaN.
    """
    if len(taps) != 13 or len(phases) != 12:
        raise measure.MeasureError(f"{len(taps)} taps and {len(phases)} phases, not 13 and 12")
    stage = period / 12
    tap = np.empty(13)
    tap[0] = first_after(taps[0], start, period, "tap 0")
    for k in range(1, 13):
        tap[k] = first_after(taps[k], tap[k - 1], 2 * stage, f"tap {k}")
    following = first_after(taps[0], tap[0] + period / 2, period, "next tap 0")

    phase = np.full(13, np.nan)
    output = np.full(13, np.nan)
    for k in range(1, 13 if outputs else 1):
        phase[k] = first_after(phases[k % 12], tap[k], stage, f"ph{k % 12}")
        edges = rising if k % 2 else falling
        output[k] = first_after(edges, phase[k], 2 * stage, f"clk_out after ph{k % 12}")
    return {"taps": tap, "next_tap0": following, "phases": phase, "outputs": output}


def length_error(edges, static_error=STATIC_ERROR):
    """Tap 12 against the next tap-0 edge, less the skew the loop locks to."""
    return float(edges["taps"][12] - edges["next_tap0"] - static_error)


def scaled(edges, static_error=STATIC_ERROR):
    """Phase and output edges with the line scaled to the length the loop locks to.

    Each tap's time from tap 0 is scaled so that tap 12 falls static_error
    after the next tap-0 edge, and each phase and output edge moves with
    the tap that drives it. Entries 1 to 12 as in pass_edges.
    """
    taps = edges["taps"]
    length = taps[12] - taps[0]
    if not length > 0:
        raise measure.MeasureError("tap 12 does not follow tap 0")
    target = edges["next_tap0"] + static_error - taps[0]
    shift = (taps - taps[0]) * (target / length - 1)
    return edges["phases"] + shift, edges["outputs"] + shift


# ------------------------------------------------------------------------------
# Figures of one seed
# ------------------------------------------------------------------------------

def checked(values, count, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{what}: {count} finite values needed, got {values!r}")
    return values


def spacing_errors(phases, period):
    """ph1 - ph0, ph2 - ph1, ... ph0 (next) - ph11, each less period / 12.

    phases holds ph1 to ph11 and then the ph0 edge that ends the period,
    and the ph0 edge a period before it opens the first spacing.
    """
    phases = checked(phases, 12, "phase edges")
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("phase edges out of order")
    return np.diff(np.concatenate([[phases[-1] - period], phases])) - period / 12


def duty(outputs, period):
    """High time of clk_out over one period, from edges driven by ph1 to ph0 (next).

    The edges rise and fall in turn, starting with the rising edge of ph1.
    """
    outputs = checked(outputs, 12, "output edges")
    if np.any(np.diff(outputs) <= 0):
        raise measure.MeasureError("output edges out of order")
    high = outputs[1::2] - outputs[0::2]
    return float(np.sum(high) / period)


def harmonic(times, signs, period, order):
    """Fourier coefficient of a period-periodic 0/1 wave from its edges in one period."""
    times = np.asarray(times, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if times.shape != signs.shape or times.ndim != 1 or times.size == 0:
        raise measure.MeasureError("edges and signs must be equal 1-D arrays")
    if not np.all(np.isfinite(times)):
        raise measure.MeasureError("an edge time is not finite")
    if not np.all(np.isin(signs, (-1, 1))) or np.sum(signs) != 0:
        raise measure.MeasureError("edges must alternate rising (+1) and falling (-1)")
    total = np.sum(signs * np.exp(-2j * np.pi * order * times / period))
    return total / (2j * np.pi * order)


def spur_dbc(outputs, period, multiple=6):
    """Worst sideband of the output at one reference offset, against its carrier.

    outputs as for duty. Harmonics multiple - 1 and multiple + 1 of the
    reference against harmonic multiple of the reference-periodic output.
    """
    outputs = checked(outputs, 2 * multiple, "output edges")
    if np.any(np.diff(outputs) <= 0):
        raise measure.MeasureError("output edges out of order")
    signs = np.where(np.arange(1, 2 * multiple + 1) % 2 == 1, 1.0, -1.0)
    carrier = abs(harmonic(outputs, signs, period, multiple))
    if not carrier > 0:
        raise measure.MeasureError("the output has no carrier")
    sideband = max(abs(harmonic(outputs, signs, period, multiple - 1)),
                   abs(harmonic(outputs, signs, period, multiple + 1)))
    return float(20 * np.log10(sideband / carrier))


def spacing_rms(errors):
    """rms over every spacing of every seed."""
    values = np.concatenate([checked(e, 12, "spacing errors") for e in errors])
    if values.size == 0:
        raise measure.MeasureError("no spacing errors")
    return float(np.sqrt(np.mean(values ** 2)))


def relative(edges, static_error=STATIC_ERROR):
    """Scaled phase and output edges of ph1 to ph0 (next), from the pass's tap-0 edge."""
    phases, outputs = scaled(edges, static_error)
    return {"phases": phases[1:] - edges["taps"][0], "outputs": outputs[1:] - edges["taps"][0],
            "length_error": length_error(edges, static_error)}


def settle_ratio(lengths, settled=SETTLED_LENGTH, limit=RATIO_LIMIT):
    """Ratio by which each pass moves less than the one before, from three line lengths.

    Passes that already agree within settled give zero.
    """
    lengths = checked(lengths, 3, "line lengths")
    first, second = np.diff(lengths)
    if abs(first) < settled and abs(second) < settled:
        return 0.0
    if abs(first) < settled or not 0 <= second / first < limit:
        raise measure.MeasureError("the line does not settle geometrically: passes of "
                                   + ", ".join(f"{value * 1e12:.3f}" for value in lengths)
                                   + " ps")
    return float(second / first)


def settled(passes, static_error=STATIC_ERROR):
    """Relative edges of the settled line, from the last three passes of a run.

    Each edge of the last pass moves on by its last step times r / (1 - r),
    the sum of the steps still to come.
    """
    if len(passes) < 3:
        raise measure.MeasureError(f"{len(passes)} passes, three needed")
    ratio = settle_ratio([edges["taps"][12] - edges["taps"][0] for edges in passes[-3:]])
    before, last = relative(passes[-2], static_error), relative(passes[-1], static_error)
    gain = ratio / (1 - ratio)
    out = {key: last[key] + (last[key] - before[key]) * gain for key in last}
    out["ratio"] = ratio
    return out


def settled_length_error(passes, static_error=STATIC_ERROR):
    """Line-length error of the settled line, from the taps of the last three passes."""
    if len(passes) < 3:
        raise measure.MeasureError(f"{len(passes)} passes, three needed")
    ratio = settle_ratio([edges["taps"][12] - edges["taps"][0] for edges in passes[-3:]])
    before, last = (length_error(edges, static_error) for edges in passes[-2:])
    return float(last + (last - before) * ratio / (1 - ratio))


def figures(passes, period, static_error=STATIC_ERROR):
    edges = settled(passes, static_error)
    return {"spacing_s": spacing_errors(edges["phases"], period),
            "duty": duty(edges["outputs"], period),
            "spur_dbc": spur_dbc(edges["outputs"], period),
            "settled_length_error_s": float(edges["length_error"]),
            "settle_ratio": edges["ratio"]}


def tap_offsets(edges):
    """Tap times of a pass from its tap-0 edge, which mismatch must move."""
    return edges["taps"][1:] - edges["taps"][0]


def distinct(first, second, limit=DISTINCT):
    return bool(np.max(np.abs(np.asarray(first) - np.asarray(second))) > limit)


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def seeded_header(text, seed):
    """The corner header with its seed option set to seed.

    ngspice keeps the first seed option of a deck and ignores any later one,
    so the header's own line is the one that must change.
    """
    found = SEED_OPTION.findall(text)
    if len(found) > 1:
        raise spice.SpiceError("the corner header sets the seed more than once")
    if found:
        return SEED_OPTION.sub(lambda match: f"{match.group(1)}{seed}", text)
    lines = text.splitlines()
    return "\n".join(lines[:1] + [f".option seed={seed}"] + lines[1:]) + "\n"


def seed_context(context, seed):
    sub = context.child(f"seed{seed:02d}")
    sub.workdir.mkdir(parents=True, exist_ok=True)
    sub.header = sub.workdir / "header.spice"
    sub.header.write_text(seeded_header(context.header.read_text(), seed))
    return sub


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_edges(context, name, point, vctrl, start, mismatch, passes=MEASURED):
    """Tap, phase and clk_out edges of one transient at vctrl that runs passes 1 to passes."""
    period = point["period"]
    first_edge = decks.PERIODIC_START
    stop = first_edge + (passes + 1) * period + period / 3
    title = (f"mismatch bench, {'mismatch' if mismatch else 'nominal'}, band {point['band']}, "
             f"vctrl {vctrl:.5f} V")
    tries = [(name if attempt == 0 else f"{name}_retry{attempt}",
              decks.periodic_deck(point["band"], vctrl, context.vdd, period, stop, title, PROBES,
                                  outputs=True, mismatch=mismatch, start=start,
                                  method=(integration, step, klu and start is not None)),
              spice.setting_text(integration, step, klu and start is not None))
             for attempt, (integration, step, klu) in enumerate(METHODS)]
    used = spice.run_tries(context, tries, timeout=RUN_TIMEOUT)
    log = (context.workdir / f"{used}.log").read_text()
    if "multiple 'option seed" in log.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")

    time, waves = spice.read_table(context.workdir / "periodic.txt", len(PROBES))
    half = context.vdd / 2
    taps = [measure.crossings(time, wave, half) for wave in waves[:13]]
    phases = [measure.crossings(time, wave, half) for wave in waves[13:25]]
    clk_out, ref_lost = waves[25], waves[26]
    rising = measure.crossings(time, clk_out, half)
    falling = measure.crossings(time, clk_out, half, "fall")
    measured = time > first_edge + period
    if np.any(ref_lost[measured] > half):
        raise spice.SpiceError(f"{name}: ref_lost is high while the pass is measured")
    return {"name": name, "taps": taps, "phases": phases, "rising": rising, "falling": falling,
            "period": period, "passes": passes}


def passes_of(run, outputs=True):
    """Edges of passes 1 to the run's last, the outputs only where asked and sound.

    Pass 1 gives its line length alone. Its ph0 is tap 12 of the first edge
    from rest, about 60 ps late at typical, and a line that is tens of
    picoseconds long brings every ph0 that close to ph1. Either window can
    then be too short to switch the output.
    """
    period = run["period"]
    try:
        return [pass_edges(run["taps"], run["phases"], run["rising"], run["falling"], period,
                           decks.PERIODIC_START + index * period, outputs=outputs and index > 1)
                for index in range(1, run["passes"] + 1)]
    except measure.MeasureError as error:
        raise spice.SpiceError(f"{run['name']}: {error}") from error


def operating_point(context, point):
    """Every node of the mismatch deck at its DC point, nominal.

    KLU finds no operating point of this deck from zero, nor in 300 s from
    the first-edge solutions of the lock point, which lack the output path,
    and the default solver took over 7 minutes from those at slow but 23 s
    from zero at typical. This run therefore starts from zero under the
    default solver, and every later run starts from its solution under KLU.
    """
    title = f"mismatch bench, operating point, band {point['band']}"
    body = decks.periodic_deck(point["band"], point["vctrl"], context.vdd, point["period"],
                               decks.PERIODIC_START / 10, title, ("v(tap0)",), outputs=True,
                               method=("trap", METHODS[0][1], False))
    spice.run(context, "operating", body, timeout=RUN_TIMEOUT)
    try:
        text = (context.workdir / "operating.log").read_text()
        return decks.start_nodes(decks.initial_solution(text))
    except ValueError as error:
        raise spice.SpiceError(f"operating point: {error}") from error


def run_seed(context, point, seed, start):
    """One seed at the lock point, and once more at a corrected vctrl if its line is far off."""
    sub = seed_context(context, seed)
    run = run_edges(sub, "seed", point, point["vctrl"], start, True)
    error = settled_length_error(passes_of(run, outputs=False))
    vctrl = point["vctrl"]
    rerun = abs(error) > RERUN_LIMIT
    if rerun:
        vctrl = float(vctrl - error / point["slope_s_per_v"])
        run = run_edges(sub, "seed_rerun", point, vctrl, start, True)
    passes = passes_of(run)
    result = figures(passes, point["period"])
    print(f"note: seed {seed} done, line {error * 1e12:+.2f} ps, rerun {int(rerun)}, spacing rms "
          f"{np.sqrt(np.mean(result['spacing_s'] ** 2)) * 1e12:.3f} ps, duty "
          f"{100 * result['duty']:.3f} %, spur {result['spur_dbc']:.2f} dBc",
          file=sys.stderr, flush=True)
    return {"seed": seed, "length_error_s": error, "rerun": rerun, "vctrl": vctrl,
            "offsets_s": tap_offsets(passes[-1]), **result}


def run_seeds(context, point, seeds=SEEDS, jobs=1):
    period = point["period"]

    # Nominal, one pass more, to show that the settled edges do not move
    before = spice.cpu_seconds()
    start = operating_point(context.child("operating"), point)
    nominal = passes_of(run_edges(context.child("nominal"), "nominal", point, point["vctrl"],
                                  start, False, passes=MEASURED + 1))
    first = figures(nominal[:-1], period)
    later = figures(nominal, period)
    drift = float(np.max(np.abs(later["spacing_s"] - first["spacing_s"])))
    if drift > PERIODIC_LIMIT:
        raise spice.SpiceError(f"nominal settled spacing moves {drift * 1e12:.3f} ps with one "
                               f"pass more, over {PERIODIC_LIMIT * 1e12:.2f} ps")
    result = {"nominal": {"length_error_s": first["settled_length_error_s"],
                          "pass_drift_s": drift, "offsets_s": tap_offsets(nominal[-2]), **first},
              "nominal_cpu_s": spice.cpu_seconds() - before}
    before = spice.cpu_seconds()

    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        entries = list(pool.map(lambda seed: run_seed(context, point, seed, start), seeds))
    for index, entry in enumerate(entries):
        if not distinct(entry["offsets_s"], result["nominal"]["offsets_s"]):
            raise spice.SpiceError(f"seed {entry['seed']}: the taps are those of the nominal run")
        for earlier in entries[:index]:
            if not distinct(entry["offsets_s"], earlier["offsets_s"]):
                raise spice.SpiceError(f"seeds {earlier['seed']} and {entry['seed']} give the "
                                       "same taps")
    result["seeds"] = entries
    result["seeds_cpu_s"] = spice.cpu_seconds() - before
    result["spacing_rms_s"] = spacing_rms([entry["spacing_s"] for entry in entries])
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(point, result, lock_cpu, cpu):
    nominal = result["nominal"]
    lines = [f"note: the static phase error is not measured here; {STATIC_ERROR * 1e12:+.1f} ps "
             "(tap 12 late, the design target of its budget) is added to the spacing from "
             "ph0 to ph1",
             f"note: lock point band {point['band']}, vctrl {point['vctrl']:.5f} V, line "
             f"{point['line_s'] * 1e12:.2f} ps, slope {point['slope_s_per_v'] * 1e9:.3f} ps/mV",
             "note: nominal spacing errors (ph1-ph0 .. ph0-ph11) "
             + " ".join(f"{value * 1e12:+.2f}" for value in nominal["spacing_s"]) + " ps",
             f"note: nominal duty {100 * nominal['duty']:.3f} %, spur {nominal['spur_dbc']:.2f} dBc, "
             f"settle ratio {nominal['settle_ratio']:.3f} a pass, settled spacing moves "
             f"{nominal['pass_drift_s'] * 1e12:.3f} ps with one pass more"]
    for entry in result["seeds"]:
        lines.append(f"seed {entry['seed']}: line-length error "
                     f"{entry['length_error_s'] * 1e12:+.2f} ps before scaling, "
                     + (f"rerun at {entry['vctrl']:.5f} V, then "
                        f"{entry['settled_length_error_s'] * 1e12:+.2f} ps"
                        if entry["rerun"] else "not rerun"))
    for entry in result["seeds"]:
        lines.append(f"duty_pct = {100 * entry['duty']:.3f}")
    for entry in result["seeds"]:
        lines.append(f"spur_dbc = {entry['spur_dbc']:.2f}")
    lines.append(f"spacing_rms_ps = {result['spacing_rms_s'] * 1e12:.3f}")
    runs = len(result["seeds"]) + sum(entry["rerun"] for entry in result["seeds"])
    lines.append(f"note: CPU {lock_cpu:.0f} s for the lock point, {result['nominal_cpu_s']:.0f} s "
                 f"for the nominal run, {result['seeds_cpu_s']:.0f} s for {runs} seed runs")
    lines.append(f"cpu_s = {cpu:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=1,
                        help="seeds run at once, one ngspice each (sign-off runs one)")
    args = parser.parse_args(argv)

    try:
        context = spice.Context("mismatch", args.corner, args.wire_scale)
        point = lockpoint.lock_point(context, FREQ)
        lock_cpu = spice.cpu_seconds()
        result = run_seeds(context, point, jobs=args.jobs)
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    for line in report(point, result, lock_cpu, spice.cpu_seconds()):
        print(line)

    def plain(value):
        return value.tolist() if isinstance(value, np.ndarray) else value
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "seeds": list(SEEDS), "static_error_s": STATIC_ERROR, "lock_point": point,
            "nominal": {key: plain(value) for key, value in result["nominal"].items()},
            "per_seed": [{key: plain(value) for key, value in entry.items()}
                         for entry in result["seeds"]],
            "spacing_rms_s": result["spacing_rms_s"]}
    (context.workdir / "mismatch.json").write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
