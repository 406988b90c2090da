#!/usr/bin/env python3
# ==============================================================================
# mismatch.py : phase spacing, duty and spur over fixed seeds
# ==============================================================================
"""Phase spacing, output duty and spur of the loaded line and output path over mismatch seeds.

A nominal run from the DC point settles the line at the corner's lock
point and keeps every node at a moment just before a reference edge. Each
seed first finds its own static phase error on the transfer bench's deck
and its pump currents at DC. It then starts its one transient from the
kept state, moved by the shift of its own DC point, at a vctrl that puts
its line where the loop locks it, and measures one pass. A seed whose line
is still more than RERUN_LIMIT off runs once more at a vctrl corrected by
the lock point's slope, and what is left is scaled out of the edges.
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
import transfer  # noqa: E402
from phasemult import decks, measure, pumpseeds, spice  # noqa: E402
from phasemult.spice import seed_context, seeded_header  # noqa: E402,F401

SEEDS = tuple(range(1, 21))
FREQ = 667e6
RERUN_LIMIT = 5e-12

# Static error
# The loop settles with tap 12 late by the static phase error, the skew from
# tap 0 to tap 12 at which the net pump charge per compare is zero. It comes
# from compares at NEAR_SKEWS in one transient of the transfer deck. A zero
# outside them gets a second transient on its side, whose compares stay
# within REACH, so a zero further out is never bracketed and fails the bench.
# Their guess takes the lower of two slopes: the one across the first
# compares and the pump's own DC current on the zero's side (dn below zero,
# up above it). Either alone has placed them short of the zero in some
# seeds, where the up and dn currents differ by tens of percent or the
# charge rises at half the DC current, so one more compare lies further out.
NEAR_SKEWS = (-3.0, 3.0)          # ps
REACH = 100.0                     # ps
WIDE_MARGIN = 4.0                 # ps, or WIDE_SHARE of the guess if more
WIDE_SHARE = 0.35

# Blocks whose offsets every deck of a seed must draw alike
LOOP_BLOCKS = ("xbias", "xpfd", "xcp")
OFFSET = re.compile(r"^\s*\d+\s*:\s*(n\.(x[^.\s]+)\.\S+)\s.*?\bdelvtrand\s*=\s*(\S+)",
                    re.IGNORECASE | re.MULTILINE)

# The pump deck holds an idle PFD between the bias and the pump, as the line
# and transfer decks do, so that its pump draws the same offsets.
IDLE_PFD = "xpfd  0 0 0 idle_up idle_upb idle_dn idle_dnb vdd 0 pfd"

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

# Line runs, first setting and retries, by model card. The phase buffers'
# edges carry a truncation error that follows the time grid, and the replay
# check needs them repeatable well within REPLAY_SPACING. At ff and 2.5 ps
# they lay up to 0.04 ps off a run at 1 ps, and a step cut by one Newton
# failure just before an edge of the nominal's last pass moved that edge by
# 0.046 ps. At tt and 3 ps they lay up to 0.03 ps off a run at 1.5 ps. At
# 1.25 ps the ff edges lie within 0.003 ps of the 1 ps run.
METHODS = {"tt": (("trap", 1.5e-12, True), ("trap", 1e-12, True), ("gear", 1e-12, False)),
           "ss": (("trap", 1.5e-12, True), ("trap", 1e-12, True), ("gear", 1e-12, False)),
           "ff": (("trap", 1.25e-12, True), ("trap", 1e-12, True), ("gear", 1e-12, False))}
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


def length_error(edges, static_error):
    """Tap 12 against the next tap-0 edge, less the skew the loop locks to."""
    return float(edges["taps"][12] - edges["next_tap0"] - static_error)


def scaled(edges, static_error):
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


def relative(edges, static_error):
    """Scaled phase and output edges of ph1 to ph0 (next), from the pass's tap-0 edge."""
    phases, outputs = scaled(edges, static_error)
    return {"phases": phases[1:] - edges["taps"][0], "outputs": outputs[1:] - edges["taps"][0],
            "length_error": length_error(edges, static_error)}


def figures(edges, period, static_error):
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


def spacing_parts(nominal_edges, nominal_error, entries, period):
    """rms of the nominal pattern, of the static errors' share and of the rest.

    Each seed's spacings are split, spacing by spacing, into the nominal
    pass at the nominal static error, the change that the seed's own static
    error makes to that pass, and the rest, which the line's mismatch gives.
    """
    base = figures(nominal_edges, period, nominal_error)["spacing_s"]
    static, rest = [], []
    for entry in entries:
        own = figures(nominal_edges, period, entry["static_error_s"])["spacing_s"]
        static.append(own - base)
        rest.append(checked(entry["spacing_s"], 12, "seed spacing errors") - own)
    return {"nominal_s": spacing_rms([base]), "static_s": spacing_rms(static),
            "random_s": spacing_rms(rest)}


def error_per_mismatch(errors, mismatches):
    """Least-squares slope of static error against pump mismatch over the seeds."""
    errors = checked(errors, len(errors), "static errors")
    mismatches = checked(mismatches, len(errors), "pump mismatches")
    if errors.size < 2 or np.ptp(mismatches) == 0:
        raise measure.MeasureError("two seeds of different pump mismatch needed for a slope")
    return float(np.polyfit(mismatches, errors, 1)[0])


# ------------------------------------------------------------------------------
# Static error
# ------------------------------------------------------------------------------

def wide_skews(skews, charges, reach=REACH, rise=None):
    """Compares for a second transient around the zero that the first one points to.

    They lie beyond the first compares on the zero's side, and within
    reach, so a zero further out stays unbracketed. rise holds the pump's
    slope of the charge in fC/ps below zero (-1) and above it (+1), which
    is taken where it is lower than the slope across the first compares.
    """
    skews = checked(skews, len(skews), "skews")
    charges = checked(charges, len(skews), "charges")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if skews.size < 2 or np.any(np.diff(skews) <= 0):
        raise measure.MeasureError("two or more distinct skews needed")
    if np.any(charges <= 0) and np.any(charges >= 0):
        raise measure.MeasureError("the compares already bracket the zero")
    across = (charges[-1] - charges[0]) / (skews[-1] - skews[0])
    if not across > 0:
        raise measure.MeasureError("the net charge does not rise with skew")

    side = -1.0 if charges[0] > 0 else 1.0
    slope = across if rise is None else min(across, rise[int(side)])
    if not slope > 0:
        raise measure.MeasureError(f"slope {slope} fC/ps cannot place the compares")
    edge, charge = (skews[0], charges[0]) if side < 0 else (skews[-1], charges[-1])
    guess = edge - charge / slope
    margin = max(WIDE_MARGIN, WIDE_SHARE * abs(guess))
    placed = []
    for share in (-1, 0, 1, 2):
        skew = guess + share * side * margin
        distance = min(max(side * skew, side * edge + 1.0), reach)
        skew = round(float(side * distance), 1)
        if skew not in placed:
            placed.append(skew)
    return tuple(placed)


def static_zero(charges_at, near=NEAR_SKEWS, reach=REACH, rise=None):
    """Skew in ps where the net charge per compare crosses zero, with the compares run.

    charges_at(name, skews) runs one transient and gives the net charge of
    each compare. The zero lies between two neighbouring compares of
    opposite sign, and is never taken past the compares run. rise is as
    for wide_skews.
    """
    charges = list(checked(charges_at("static_near", near), len(near), "near charges"))
    skews = list(near)
    if not (min(charges) <= 0 <= max(charges)):
        wide = wide_skews(near, charges, reach, rise)
        charges += list(checked(charges_at("static_wide", wide), len(wide), "wide charges"))
        skews += list(wide)
    try:
        zero = transfer.zero_crossing(skews, charges)
    except transfer.TransferError as error:
        raise measure.MeasureError(f"static error: {error} (compares at "
                                   + ", ".join(f"{skew:+.1f}" for skew in skews) + " ps)") \
            from error
    return zero, skews, charges


def loop_offsets(log, blocks=LOOP_BLOCKS):
    """Threshold offset of every FinFET of the loop blocks, from a log's expanded listing."""
    offsets = {}
    for name, block, value in OFFSET.findall(log):
        if block.lower() not in blocks:
            continue
        name = name.lower()
        if name in offsets:
            raise measure.MeasureError(f"{name} is listed twice")
        try:
            offsets[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{name}: offset {value!r} is not a number") from None
    if not offsets:
        raise measure.MeasureError("the log lists no offset of the bias, PFD or pump")
    if not any(offsets.values()):
        raise measure.MeasureError("every offset of the bias, PFD and pump is zero")
    return offsets


def same_offsets(first, second, what):
    """Both decks must have drawn the same offset for every FinFET of the loop blocks."""
    if first.keys() != second.keys():
        missing = sorted(first.keys() ^ second.keys())
        raise measure.MeasureError(f"{what}: {missing[0]} is not in both decks")
    moved = [name for name in first if first[name] != second[name]]
    if moved:
        raise measure.MeasureError(f"{what}: {len(moved)} offsets differ, {moved[0]} first")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def methods(context):
    card = spice.model_card(context)
    if card not in METHODS:
        raise spice.SpiceError(f"no line-run settings for the {card} model card")
    return METHODS[card]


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


def operating_point(context, name, point, vctrl, mismatch=False, start=None, listing=False):
    """Every node of the mismatch deck at its DC point, and the run's log.

    KLU finds no operating point of this deck from zero, so the nominal one
    at the lock point starts from zero under the default solver, and every
    later one starts from a solution near it under KLU. With listing the log
    holds the expanded netlist.
    """
    title = f"mismatch bench, operating point, band {point['band']}, vctrl {vctrl:.5f} V"
    klu = start is not None
    body = decks.periodic_deck(point["band"], vctrl, context.vdd, point["period"],
                               decks.PERIODIC_START / 10, title, ("v(tap0)",), outputs=True,
                               mismatch=mismatch, start=start,
                               method=("trap", methods(context)[0][1], klu),
                               bias_shift=(0.0, 0.0))
    if listing:
        body = body.replace("\n.control\n", "\n.control\nlisting e\n", 1)
    text, _ = spice.run(context, name, body, timeout=RUN_TIMEOUT)
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    try:
        return decks.initial_solution(text), text
    except ValueError as error:
        raise spice.SpiceError(f"{name}: {error}") from error


def nominal_run(context, point, solution, static_error):
    """Settled nominal pass and the state of every named node LEAD before its edge."""
    period = point["period"]
    start = decks.start_nodes(solution)
    nodes = [node for node in start if node not in decks.PERIODIC_SOURCES]
    stop = decks.PERIODIC_START + (NOMINAL_PASSES + 1) * period + period / 3
    run = transient(context, "nominal", point, point["vctrl"], stop, False, start=start,
                    snapshot=nodes)
    passes = edges_of(run, [decks.PERIODIC_START + index * period
                            for index in range(1, NOMINAL_PASSES + 1)], from_rest=True)
    before, last = (figures(edges, period, static_error) for edges in passes[-2:])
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


def seed_pass(context, name, point, vctrl, nominal, start):
    """One pass of a seed at vctrl from the kept state moved by its own DC point.

    start holds the nodesets of the seed's DC point, taken from a solution
    of the same seed, which a mismatch DC point finds far sooner than from
    the nominal one. The seed's DC point at vctrl is returned with the edges.
    """
    own, _ = operating_point(context, f"operating_{name}", point, vctrl, True, start)
    state = shifted_state(nominal["state"], own, nominal["dc"], context.vdd)
    return replay(context, name, point, vctrl, state, True), own


def static_error(context, vctrl, mismatch, current):
    """Static error in seconds at vctrl, its compares, and the offsets the deck drew.

    current is the pump's PumpPoint at vctrl, whose up and dn currents
    place the compares of a second transient.
    """
    logs = []

    def charges_at(name, skews):
        charges, log = transfer.net_charges(context, name, vctrl, skews, mismatch)
        logs.append(log)
        return charges

    # 1 uA is 1e-3 fC/ps
    rise = {-1: current.down * 1e3, 1: current.up * 1e3}
    zero, skews, charges = static_zero(charges_at, rise=rise)
    offsets = loop_offsets(logs[0]) if mismatch else {}
    return {"static_error_s": zero * 1e-12, "skews_ps": skews, "charges_fc": charges,
            "offsets": offsets}


def pump_point(context, vctrl, mismatch):
    """Up and down current of the pump at vctrl, one switch at a time, and its offsets."""
    title = (f"mismatch bench, pump currents, {'mismatch' if mismatch else 'nominal'}, "
             f"vctrl {vctrl:.5f} V")
    lines = pumpseeds.deck([vctrl], context.vdd, mismatch, title).split("\n")
    bias = [index for index, line in enumerate(lines) if line.startswith("xbias ")]
    if len(bias) != 1 or ".control" not in lines:
        raise spice.SpiceError("the pump deck holds no single bias instance and control block")
    lines.insert(bias[0] + 1, IDLE_PFD)
    if mismatch:
        lines.insert(lines.index(".control") + 1, "listing e")
    text, _ = spice.run(context, "pump", "\n".join(lines))
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError("pump: the deck sets the seed twice, so the seed is unsure")
    (current,) = pumpseeds.parse(text, [vctrl])
    return current, (loop_offsets(text) if mismatch else {})


def seed_loop(context, seed, vctrl):
    """Static error and pump currents of one seed at the lock vctrl."""
    sub = seed_context(context, seed)
    current, offsets = pump_point(sub, vctrl, True)
    static = static_error(sub, vctrl, True, current)
    try:
        same_offsets(static["offsets"], offsets, f"seed {seed}, transfer and pump decks")
    except measure.MeasureError as error:
        raise spice.SpiceError(str(error)) from error
    spice.progress("mismatch", f"seed {seed}, static error "
                   f"{static['static_error_s'] * 1e12:+.2f} ps from "
                   f"{len(static['skews_ps'])} compares, pump {current.mismatch_pct:+.2f} % at "
                   f"{current.mean * 1e6:.2f} uA")
    return {**static, "pump_mismatch_pct": current.mismatch_pct, "pump_current_a": current.mean}


def run_seed(context, point, seed, nominal, loop):
    """One seed at the vctrl that its bias and static error ask for, twice if far off."""
    sub = seed_context(context, seed)
    error_target = loop["static_error_s"]
    own, log = operating_point(sub, "bias", point, point["vctrl"], True, nominal["start"],
                               listing=True)
    try:
        same_offsets(loop["offsets"], loop_offsets(log), f"seed {seed}, transfer and line decks")
    except measure.MeasureError as error:
        raise spice.SpiceError(str(error)) from error
    vctrl = bias_vctrl(point["vctrl"], nominal["dc"], own, nominal["slopes"],
                       nominal["sensitivity"], nominal["line_s"] - error_target)
    edges, own = seed_pass(sub, "seed", point, vctrl, nominal, decks.start_nodes(own))
    error = length_error(edges, error_target)
    first = {"vctrl": vctrl, "length_error_s": error}
    rerun = abs(error) > RERUN_LIMIT
    if rerun:
        vctrl = float(vctrl - error / point["slope_s_per_v"])
        edges, _ = seed_pass(sub, "seed_rerun", point, vctrl, nominal, decks.start_nodes(own))
        if abs(length_error(edges, error_target)) > RERUN_LIMIT:
            raise spice.SpiceError(f"seed {seed}: the line is still "
                                   f"{length_error(edges, error_target) * 1e12:+.2f} ps off at "
                                   f"{vctrl:.5f} V")
    result = figures(edges, point["period"], error_target)
    spice.progress("mismatch", f"seed {seed}, line {error * 1e12:+.2f} ps at "
                   f"{first['vctrl']:.5f} V, rerun {int(rerun)}, spacing rms "
                   f"{np.sqrt(np.mean(result['spacing_s'] ** 2)) * 1e12:.3f} ps, duty "
                   f"{100 * result['duty']:.3f} %, spur {result['spur_dbc']:.2f} dBc")
    return {"seed": seed, "first": first, "rerun": rerun, "vctrl": vctrl,
            "offsets_s": tap_offsets(edges), **{key: value for key, value in loop.items()
                                                if key != "offsets"}, **result}


def run_seeds(context, point, seeds=SEEDS, jobs=1):
    period = point["period"]
    vlock = point["vctrl"]

    # Nominal static error and pump currents
    before = spice.cpu_seconds()
    current, _ = pump_point(context.child("pump"), vlock, False)
    static = static_error(context.child("static"), vlock, False, current)
    nominal_error = static["static_error_s"]
    loop_cpu = spice.cpu_seconds() - before

    # Nominal from its DC point, its bias slopes, and its kept state played again
    before = spice.cpu_seconds()
    dc, _ = operating_point(context.child("operating"), "operating", point, vlock)
    start = decks.start_nodes(dc)
    state, settled, drift = nominal_run(context.child("nominal"), point, dc, nominal_error)
    sides = [operating_point(context.child("slope"), name, point, vlock + sign * SLOPE_STEP,
                             start=start)[0] for name, sign in (("below", -1), ("above", 1))]
    slopes = {net: (sides[1][net] - sides[0][net]) / (2 * SLOPE_STEP) for net in BIAS}
    played_edges = replay(context.child("replay"), "replay", point, vlock, state, False)
    played = figures(played_edges, period, nominal_error)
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
        sensitivity[net] = ((length_error(edges, nominal_error) - played["length_error_s"])
                            / SHIFT_STEP)

    nominal = {"dc": dc, "start": start, "state": state, "slopes": slopes,
               "sensitivity": sensitivity, "line_s": length_error(played_edges, 0.0)}
    result = {"nominal": {"pass_drift_s": drift, "replay_spacing_s": spacing_gap,
                          "replay_length_s": length_gap, "slopes": slopes,
                          "sensitivity": sensitivity, "static_error_s": nominal_error,
                          "static_skews_ps": static["skews_ps"],
                          "pump_mismatch_pct": current.mismatch_pct,
                          "pump_current_a": current.mean,
                          "offsets_s": tap_offsets(played_edges), **played},
              "nominal_loop_cpu_s": loop_cpu,
              "nominal_cpu_s": spice.cpu_seconds() - before}
    spice.progress("mismatch", f"nominal settled, drift {drift * 1e12:.3f} ps, played again "
                   f"within {spacing_gap * 1e12:.3f} ps, static error "
                   f"{nominal_error * 1e12:+.3f} ps")

    # Each seed's static error and pump, then its line
    before = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        loops = list(pool.map(lambda seed: seed_loop(context, seed, vlock), seeds))
    for index, loop in enumerate(loops):
        for earlier, other in zip(seeds[:index], loops[:index]):
            if loop["offsets"] == other["offsets"]:
                raise spice.SpiceError(f"seeds {earlier} and {seeds[index]} drew the same "
                                       "offsets in the bias, PFD and pump")
    result["loop_cpu_s"] = spice.cpu_seconds() - before

    before = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        entries = list(pool.map(lambda pair: run_seed(context, point, pair[0], nominal, pair[1]),
                                zip(seeds, loops)))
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
    result["parts"] = spacing_parts(played_edges, nominal_error, entries, period)
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(point, result, lock_cpu, cpu):
    nominal = result["nominal"]
    seeds = result["seeds"]
    lines = [f"note: static phase error, tap 12 late, from the zero of the net pump charge per "
             f"compare on the transfer deck at the lock vctrl with each seed's offsets in the "
             f"bias, PFD and pump; nominal {nominal['static_error_s'] * 1e12:+.3f} ps from "
             "compares at " + ", ".join(f"{skew:+.1f}" for skew in nominal["static_skews_ps"])
             + f" ps, nominal pump {nominal['pump_mismatch_pct']:+.3f} % at "
             f"{nominal['pump_current_a'] * 1e6:.2f} uA",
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
    for entry in seeds:
        first = entry["first"]
        lines.append(f"seed {entry['seed']}: static error from compares at "
                     + ", ".join(f"{skew:+.1f}" for skew in entry["skews_ps"])
                     + f" ps, vctrl {first['vctrl']:.5f} V from its bias and static error, "
                     f"line-length error {first['length_error_s'] * 1e12:+.2f} ps, "
                     + (f"rerun at {entry['vctrl']:.5f} V, then "
                        f"{entry['length_error_s'] * 1e12:+.2f} ps" if entry["rerun"]
                        else "not rerun")
                     + " and scaled out")
    for entry in seeds:
        lines.append(f"static_error_ps = {entry['static_error_s'] * 1e12:.3f}")
    for entry in seeds:
        lines.append(f"pump_mismatch_pct = {entry['pump_mismatch_pct']:.3f}")
    for entry in seeds:
        lines.append(f"pump_current_ua = {entry['pump_current_a'] * 1e6:.3f}")
    if len(seeds) > 1:
        try:
            slope = error_per_mismatch([entry["static_error_s"] * 1e12 for entry in seeds],
                                       [entry["pump_mismatch_pct"] for entry in seeds])
            lines.append(f"note: static error against pump mismatch {slope:+.3f} ps/% over the "
                         "seeds; a larger up current rests with tap 12 early, below zero")
        except measure.MeasureError as error:
            lines.append(f"note: no slope of static error against pump mismatch: {error}")
    for entry in seeds:
        lines.append(f"duty_pct = {100 * entry['duty']:.3f}")
    for entry in seeds:
        lines.append(f"spur_dbc = {entry['spur_dbc']:.2f}")
    lines.append(f"spacing_rms_ps = {result['spacing_rms_s'] * 1e12:.3f}")
    parts = result["parts"]
    lines += ["note: each seed's spacings split into the nominal pass at the nominal static "
              "error, the change its own static error makes to that pass, and the rest; each "
              "part is added spacing by spacing, so their rms do not add in quadrature",
              f"spacing_nominal_ps = {parts['nominal_s'] * 1e12:.3f}",
              f"spacing_static_ps = {parts['static_s'] * 1e12:.3f}",
              f"spacing_random_ps = {parts['random_s'] * 1e12:.3f}"]
    runs = len(seeds) + sum(entry["rerun"] for entry in seeds)
    lines.append(f"note: CPU {lock_cpu:.0f} s for the lock point, "
                 f"{result['nominal_loop_cpu_s']:.0f} s for the nominal static error and pump, "
                 f"{result['nominal_cpu_s']:.0f} s for the nominal line runs, "
                 f"{result['loop_cpu_s']:.0f} s for the seeds' static errors and pumps, "
                 f"{result['seeds_cpu_s']:.0f} s for {runs} seed line runs")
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
        lines = report(point, result, lock_cpu, spice.cpu_seconds())
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)

    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        return value
    data = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
            "seeds": list(SEEDS[:args.seeds]), "lock_point": point,
            "nominal": {key: plain(value) for key, value in result["nominal"].items()},
            "per_seed": [{key: plain(value) for key, value in entry.items()}
                         for entry in result["seeds"]],
            "spacing_rms_s": result["spacing_rms_s"], "spacing_parts": result["parts"]}
    (context.workdir / "mismatch.json").write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
