#!/usr/bin/env python3
# ==============================================================================
# mismatch.py : phase spacing, duty and spur over fixed seeds
# ==============================================================================
"""Phase spacing, output duty and spur of the loaded line and output path over mismatch seeds.

A nominal run from the DC point settles the line at the corner's lock
point and keeps every node at a moment just before a reference edge. Each
seed starts its one transient from that state, moved by the shift of its
own DC point, at a vctrl that puts its bias where the nominal's is, and
measures one pass. A seed whose line is still more than RERUN_LIMIT off
runs once more at a vctrl corrected by the lock point's slope, and what
is left is scaled out of the edges.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import lockpoint  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402
from phasemult.spice import seed_context, seeded_header  # noqa: E402,F401

SEEDS = tuple(range(1, 21))
FREQ = 667e6
RERUN_LIMIT = 5e-12

# The loop settles with tap 12 late by the static phase error, which shows in
# the spacing from ph0 to ph1 alone. This bench cannot measure it, so it
# takes the design target of the static-error budget, with tap 12 late as in
# the lock bench's runs.
STATIC_ERROR = 2.5e-12

# Nominal run. Its last two passes must agree within PERIODIC_LIMIT in every
# spacing, and the state is kept LEAD before the reference edge that opens
# the last, while the reference is low.
NOMINAL_PASSES = 4
PERIODIC_LIMIT = 0.25e-12
LEAD = 100e-12

# A seed's run starts LEAD before its reference edge and stops once ph0 of
# the next period has switched clk_out.
TAIL = 0.25

# Started from its own kept state at the same vctrl, the nominal line must
# repeat its last pass within these.
REPLAY_SPACING = 0.02e-12
REPLAY_LENGTH = 0.05e-12

# A kept node moved further than this past a rail marks a flipped latch
RAIL_MARGIN = 0.05

# vctrl step for the bias slopes, the bias nets that set the stage currents
# and their step for the line's sensitivity to each
SLOPE_STEP = 5e-3
BIAS = ("vbn", "vbp")
SHIFT_STEP = 2e-3

# Trap at 3 ps stops on its time step at ref_in on the fast models
FIRST_STEP = {"ff": 2.5e-12}
METHODS = (("trap", 3e-12, True), ("trap", 2e-12, True), ("gear", 2e-12, False))
RUN_TIMEOUT = 1200          # seconds; a stalled operating point moves on to the next try

# A mismatch run must move the edges against the nominal run and against
# every other seed by more than this, or the seed did not reach the deck.
DISTINCT = 0.01e-12

TAP_PROBES = tuple(f"v(tap{k})" for k in range(13))
PROBES = (*TAP_PROBES, *decks.PHASE_PROBES, "v(clk_out)", "v(ref_lost)")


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


def figures(edges, period, static_error=STATIC_ERROR):
    """Spacing errors, duty and spur of one pass, with its line scaled to the lock."""
    edges = relative(edges, static_error)
    return {"spacing_s": spacing_errors(edges["phases"], period),
            "duty": duty(edges["outputs"], period),
            "spur_dbc": spur_dbc(edges["outputs"], period),
            "length_error_s": float(edges["length_error"])}


def kept_state(names, values, moment, nodes):
    """Voltage of each node at moment, interpolated in a raw file's values."""
    time = values[:, 0]
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"the state at {moment * 1e9:.4f} ns lies outside the run")
    column = {name: index for index, name in enumerate(names)}
    state = {}
    for node in nodes:
        index = column.get(f"v({node})")
        if index is None:
            raise measure.MeasureError(f"the run did not keep v({node})")
        state[node] = float(np.interp(moment, time, values[:, index]))
    return state


def shifted_state(state, own, nominal, vdd):
    """The kept state moved, node by node, by a seed's DC point against the nominal's.

    A switched band capacitor, for one, runs near the level that its
    switch's threshold sets, and a static block such as the pump with its
    switches off sits at its own DC point. A node moved past a rail by more
    than RAIL_MARGIN is a latch that settled the other way at DC, whose
    shift says nothing of its running state, so it fails.
    """
    missing = [node for node in state if node not in own or node not in nominal]
    if missing:
        raise measure.MeasureError(f"no DC value for {', '.join(missing[:3])}")
    moved = {node: volts + own[node] - nominal[node] for node, volts in state.items()}
    outside = [node for node, volts in moved.items()
               if not -RAIL_MARGIN <= volts <= vdd + RAIL_MARGIN]
    if outside:
        raise measure.MeasureError(f"the seed's DC shift moves {', '.join(outside[:3])} past a "
                                   "rail: a latch settled the other way")
    return moved


def bias_vctrl(vctrl, nominal, own, slopes, sensitivity, line_error=0.0):
    """vctrl at which a seed's bias puts the line where the loop locks it.

    sensitivity holds the line's change with vbn and with vbp alone, in
    seconds a volt, slopes each net's change with vctrl, and line_error the
    nominal line's length error at vctrl.
    """
    gain = sum(sensitivity[net] * slopes[net] for net in BIAS)
    if not gain < 0:
        raise measure.MeasureError(f"the line does not shorten as vctrl rises "
                                   f"({gain * 1e9:+.3f} ps/mV from the bias)")
    miss = line_error + sum(sensitivity[net] * (own[net] - nominal[net]) for net in BIAS)
    return float(vctrl - miss / gain)


def tap_offsets(edges):
    """Tap times of a pass from its tap-0 edge, which mismatch must move."""
    return edges["taps"][1:] - edges["taps"][0]


def distinct(first, second, limit=DISTINCT):
    return bool(np.max(np.abs(np.asarray(first) - np.asarray(second))) > limit)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def methods(context):
    first = FIRST_STEP.get(spice.model_card(context), METHODS[0][1])
    return (("trap", first, True), *METHODS[1:])


def transient(context, name, point, vctrl, stop, mismatch, first_edge=decks.PERIODIC_START,
              start=None, initial=None, snapshot=(), shift=(0.0, 0.0)):
    """Tap, phase and clk_out edges of one transient of the mismatch deck at vctrl."""
    period = point["period"]
    title = (f"mismatch bench, {'mismatch' if mismatch else 'nominal'}, band {point['band']}, "
             f"vctrl {vctrl:.5f} V")
    tries = [(name if attempt == 0 else f"{name}_retry{attempt}",
              decks.periodic_deck(point["band"], vctrl, context.vdd, period, stop, title, PROBES,
                                  outputs=True, mismatch=mismatch, start=start,
                                  method=(integration, step, klu), first_edge=first_edge,
                                  initial=initial, snapshot=snapshot, bias_shift=shift),
              spice.setting_text(integration, step, klu))
             for attempt, (integration, step, klu) in enumerate(methods(context))]
    used = spice.run_tries(context, tries, timeout=RUN_TIMEOUT)
    log = (context.workdir / f"{used}.log").read_text()
    if "multiple 'option seed" in log.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")

    time, waves = spice.read_table(context.workdir / "periodic.txt", len(PROBES))
    half = context.vdd / 2
    taps = [measure.crossings(time, wave, half) for wave in waves[:13]]
    phases = [measure.crossings(time, wave, half) for wave in waves[13:25]]
    clk_out, ref_lost = waves[25], waves[26]
    # From the DC point ref_lost is high until the reference has run a period
    watched = time > first_edge + (0 if initial else period)
    if np.any(ref_lost[watched] > half):
        raise spice.SpiceError(f"{name}: ref_lost is high while the line runs")
    return {"name": name, "taps": taps, "phases": phases, "period": period,
            "rising": measure.crossings(time, clk_out, half),
            "falling": measure.crossings(time, clk_out, half, "fall")}


def edges_of(run, starts, from_rest=False):
    """Edges of the pass that each of starts opens.

    From rest the first pass gives its line length alone. Its ph0 is tap 12
    of the first edge through the rested line, and either output window
    next to it can be too short to switch clk_out.
    """
    try:
        return [pass_edges(run["taps"], run["phases"], run["rising"], run["falling"],
                           run["period"], start, outputs=not (from_rest and index == 0))
                for index, start in enumerate(starts)]
    except measure.MeasureError as error:
        raise spice.SpiceError(f"{run['name']}: {error}") from error


def operating_point(context, name, point, vctrl, mismatch=False, start=None):
    """Every node of the mismatch deck at its DC point.

    KLU finds no operating point of this deck from zero, so the nominal one
    at the lock point starts from zero under the default solver, and every
    later one starts from its solution under KLU.
    """
    title = f"mismatch bench, operating point, band {point['band']}, vctrl {vctrl:.5f} V"
    klu = start is not None
    body = decks.periodic_deck(point["band"], vctrl, context.vdd, point["period"],
                               decks.PERIODIC_START / 10, title, ("v(tap0)",), outputs=True,
                               mismatch=mismatch, start=start,
                               method=("trap", METHODS[0][1], klu), bias_shift=(0.0, 0.0))
    text, _ = spice.run(context, name, body, timeout=RUN_TIMEOUT)
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    try:
        return decks.initial_solution(text)
    except ValueError as error:
        raise spice.SpiceError(f"{name}: {error}") from error


def nominal_run(context, point, solution):
    """Settled nominal pass and the state of every named node LEAD before its edge."""
    period = point["period"]
    start = decks.start_nodes(solution)
    nodes = [node for node in start if node not in decks.PERIODIC_SOURCES]
    stop = decks.PERIODIC_START + (NOMINAL_PASSES + 1) * period + period / 3
    run = transient(context, "nominal", point, point["vctrl"], stop, False, start=start,
                    snapshot=nodes)
    passes = edges_of(run, [decks.PERIODIC_START + index * period
                            for index in range(1, NOMINAL_PASSES + 1)], from_rest=True)
    before, last = (figures(edges, period) for edges in passes[-2:])
    drift = float(np.max(np.abs(last["spacing_s"] - before["spacing_s"])))
    if drift > PERIODIC_LIMIT:
        raise spice.SpiceError(f"nominal spacing moves {drift * 1e12:.3f} ps from pass "
                               f"{NOMINAL_PASSES - 1} to {NOMINAL_PASSES}, over "
                               f"{PERIODIC_LIMIT * 1e12:.2f} ps")
    moment = decks.PERIODIC_START + NOMINAL_PASSES * period - LEAD
    try:
        names, values = spice.read_raw(context.workdir / "snapshot.raw")
        state = kept_state(names, values, moment, nodes)
    except measure.MeasureError as error:
        raise spice.SpiceError(f"nominal: {error}") from error
    return state, last, drift


def replay(context, name, point, vctrl, state, mismatch, shift=(0.0, 0.0)):
    """One pass from a kept state, the reference edge LEAD after the start."""
    stop = LEAD + (1 + TAIL) * point["period"]
    run = transient(context, name, point, vctrl, stop, mismatch, first_edge=LEAD, initial=state,
                    shift=shift)
    return edges_of(run, [0.0])[0]


def seed_pass(context, name, point, vctrl, nominal):
    """One pass of a seed at vctrl from the kept state moved by its own DC point."""
    own = operating_point(context, f"operating_{name}", point, vctrl, True, nominal["start"])
    state = shifted_state(nominal["state"], own, nominal["dc"], context.vdd)
    return replay(context, name, point, vctrl, state, True)


def run_seed(context, point, seed, nominal):
    """One seed at the vctrl that its bias asks for, and once more if its line is far off."""
    sub = seed_context(context, seed)
    own = operating_point(sub, "bias", point, point["vctrl"], True, nominal["start"])
    vctrl = bias_vctrl(point["vctrl"], nominal["dc"], own, nominal["slopes"],
                       nominal["sensitivity"], nominal["line_error_s"])
    edges = seed_pass(sub, "seed", point, vctrl, nominal)
    error = length_error(edges)
    first = {"vctrl": vctrl, "length_error_s": error}
    rerun = abs(error) > RERUN_LIMIT
    if rerun:
        vctrl = float(vctrl - error / point["slope_s_per_v"])
        edges = seed_pass(sub, "seed_rerun", point, vctrl, nominal)
        if abs(length_error(edges)) > RERUN_LIMIT:
            raise spice.SpiceError(f"seed {seed}: the line is still "
                                   f"{length_error(edges) * 1e12:+.2f} ps off at {vctrl:.5f} V")
    result = figures(edges, point["period"])
    spice.progress("mismatch", f"seed {seed}, line {error * 1e12:+.2f} ps at "
                   f"{first['vctrl']:.5f} V, rerun {int(rerun)}, spacing rms "
                   f"{np.sqrt(np.mean(result['spacing_s'] ** 2)) * 1e12:.3f} ps, duty "
                   f"{100 * result['duty']:.3f} %, spur {result['spur_dbc']:.2f} dBc")
    return {"seed": seed, "first": first, "rerun": rerun, "vctrl": vctrl,
            "offsets_s": tap_offsets(edges), **result}


def run_seeds(context, point, seeds=SEEDS, jobs=1):
    period = point["period"]
    vlock = point["vctrl"]

    # Nominal from its DC point, its bias slopes, and its kept state played again
    before = spice.cpu_seconds()
    dc = operating_point(context.child("operating"), "operating", point, vlock)
    start = decks.start_nodes(dc)
    state, settled, drift = nominal_run(context.child("nominal"), point, dc)
    sides = [operating_point(context.child("slope"), name, point, vlock + sign * SLOPE_STEP,
                             start=start) for name, sign in (("below", -1), ("above", 1))]
    slopes = {net: (sides[1][net] - sides[0][net]) / (2 * SLOPE_STEP) for net in BIAS}
    played_edges = replay(context.child("replay"), "replay", point, vlock, state, False)
    played = figures(played_edges, period)
    spacing_gap = float(np.max(np.abs(played["spacing_s"] - settled["spacing_s"])))
    length_gap = abs(played["length_error_s"] - settled["length_error_s"])
    if spacing_gap > REPLAY_SPACING or length_gap > REPLAY_LENGTH:
        raise spice.SpiceError(f"the nominal line played from its kept state moves a spacing "
                               f"{spacing_gap * 1e12:.3f} ps and its length "
                               f"{length_gap * 1e12:.3f} ps from the run it was kept from")

    # Line length against each bias net alone, the other held by its source
    sensitivity = {}
    for index, net in enumerate(BIAS):
        shift = tuple(SHIFT_STEP if other == index else 0.0 for other in range(len(BIAS)))
        moved = {**state, net: state[net] + SHIFT_STEP}
        edges = replay(context.child("sensitivity"), f"shift_{net}", point, vlock, moved, False,
                       shift)
        sensitivity[net] = (length_error(edges) - played["length_error_s"]) / SHIFT_STEP

    nominal = {"dc": dc, "start": start, "state": state, "slopes": slopes,
               "sensitivity": sensitivity, "line_error_s": played["length_error_s"]}
    result = {"nominal": {"pass_drift_s": drift, "replay_spacing_s": spacing_gap,
                          "replay_length_s": length_gap, "slopes": slopes,
                          "sensitivity": sensitivity,
                          "offsets_s": tap_offsets(played_edges), **played},
              "nominal_cpu_s": spice.cpu_seconds() - before}
    spice.progress("mismatch", f"nominal settled, drift {drift * 1e12:.3f} ps, played again "
                   f"within {spacing_gap * 1e12:.3f} ps")

    before = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        entries = list(pool.map(lambda seed: run_seed(context, point, seed, nominal), seeds))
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
             f"spacing moves {nominal['pass_drift_s'] * 1e12:.3f} ps from pass "
             f"{NOMINAL_PASSES - 1} to {NOMINAL_PASSES}, and the pass played from the kept state "
             f"repeats it within {nominal['replay_spacing_s'] * 1e12:.3f} ps a spacing and "
             f"{nominal['replay_length_s'] * 1e12:.3f} ps of line",
             f"note: bias slopes vbn {nominal['slopes']['vbn']:+.3f} V/V, vbp "
             f"{nominal['slopes']['vbp']:+.3f} V/V, line against vbn "
             f"{nominal['sensitivity']['vbn'] * 1e9:+.3f} ps/mV and vbp "
             f"{nominal['sensitivity']['vbp'] * 1e9:+.3f} ps/mV, so "
             f"{sum(nominal['sensitivity'][net] * nominal['slopes'][net] for net in BIAS) * 1e9:+.3f}"
             " ps/mV against vctrl"]
    for entry in result["seeds"]:
        first = entry["first"]
        lines.append(f"seed {entry['seed']}: vctrl {first['vctrl']:.5f} V from its bias, "
                     f"line-length error {first['length_error_s'] * 1e12:+.2f} ps, "
                     + (f"rerun at {entry['vctrl']:.5f} V, then "
                        f"{entry['length_error_s'] * 1e12:+.2f} ps" if entry["rerun"]
                        else "not rerun")
                     + " and scaled out")
    for entry in result["seeds"]:
        lines.append(f"duty_pct = {100 * entry['duty']:.3f}")
    for entry in result["seeds"]:
        lines.append(f"spur_dbc = {entry['spur_dbc']:.2f}")
    lines.append(f"spacing_rms_ps = {result['spacing_rms_s'] * 1e12:.3f}")
    runs = len(result["seeds"]) + sum(entry["rerun"] for entry in result["seeds"])
    lines.append(f"note: CPU {lock_cpu:.0f} s for the lock point, {result['nominal_cpu_s']:.0f} s "
                 f"for the nominal runs, {result['seeds_cpu_s']:.0f} s for {runs} seed runs")
    lines.append(f"cpu_s = {cpu:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=1,
                        help="seeds run at once, one ngspice each (sign-off runs one)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="run the first this many seeds only, by hand (sign-off runs all)")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must lie between 1 and {len(SEEDS)}")

    try:
        context = spice.Context("mismatch", args.corner, args.wire_scale)
        point = lockpoint.lock_point(context, FREQ)
        lock_cpu = spice.cpu_seconds()
        spice.progress("mismatch", f"lock point band {point['band']}, vctrl "
                       f"{point['vctrl']:.5f} V")
        result = run_seeds(context, point, SEEDS[:args.seeds], jobs=args.jobs)
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    for line in report(point, result, lock_cpu, spice.cpu_seconds()):
        print(line)

    def plain(value):
        return value.tolist() if isinstance(value, np.ndarray) else value
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "seeds": list(SEEDS[:args.seeds]), "static_error_s": STATIC_ERROR, "lock_point": point,
            "nominal": {key: plain(value) for key, value in result["nominal"].items()},
            "per_seed": [{key: plain(value) for key, value in entry.items()}
                         for entry in result["seeds"]],
            "spacing_rms_s": result["spacing_rms_s"]}
    (context.workdir / "mismatch.json").write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
