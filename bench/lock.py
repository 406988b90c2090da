#!/usr/bin/env python3
# ==============================================================================
# lock.py : closed loop on transistors, from preset to lock
# ==============================================================================
"""Closed loop at a corner: the logic locking the fitted model, then transistors in lock.

A whole transistor lock with the logic in the loop takes well over 30
CPU-minutes a corner, so two runs serve in its place. The loop parameters
are measured first by the model bench's block decks at the same corner. In
the settling run the RTL, at its full counts, searches the band and locks
the phase-domain model fitted to them, and its own lock flag must be
asserted and held. The whole IP then runs twice on transistors from its
DC point at the settling run's band. The step run starts with the line 3%
of a period short and gives the model's agreement. The long run starts
with the line about 6 ps long, so that the compares of the two runs lie on
both sides of the rest point, and the static phase error is the skew at
which the pump's net charge per compare crosses zero between them. The
long run's last ten periods, all near lock, give the output count and the
power. A figure that cannot be taken (no compares on one side of the zero,
or a long run that ends away from lock) stops the bench with a non-zero
exit. With --full the logic instead runs inside the transistor deck
through d_cosim, from the DC point in reset to lock.
"""
import argparse
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import compare, loop  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402


model_bench = spice.load_bench("model")

TOLERANCE = 1e-12           # settled error band
HOLD = 16                   # cycles inside the band to count as settled
COUNT_PERIODS = 10          # locked periods over which edges and power are taken
START_ERROR = 0.10          # least phase error at the start, as a share of the period
PROBE_MARGIN = 0.02         # line in the IP against the probe deck, as a share of the period
PUMP_TOLERANCE = 2e-3       # bias and pump nets, whole IP against the pump alone, volts
MAX_STEPS = (2e-12, 1e-12)  # a failed closed-loop run is tried once more at half the step
LOOP_TIMEOUT = 4 * 3600     # wall seconds, since one closed-loop run can pass an hour
COMPARE_CYCLES = 30         # cycles of a full run compared with the model
SETTLE_CYCLES = 900         # settling run at full counts, search and lock included
STEP_START = 0.5e-9         # reference held low after the DC point
STEP_RUN_IN = 4             # periods before the PFD acts, while the bias settles behind the line
STEP_CYCLES = 10            # step run, cycles with the PFD on
STEP_SHARE = 0.03           # phase step of the step run, line short, as a share of the period
LONG_TARGET = 6e-12         # first sample of the long run, line long
LONG_CYCLES = 9             # long run, cycles with the PFD on
FIT_SIDE = 4                # compares of each charge sign in the zero fit
FIT_SKIP = 3                # first cycles of a run, while the edges in flight take up the change
END_SHARE = 0.75            # largest share of the start error left at the end of the step run
DIRECTION_TOLERANCE = 1e-12 # moves are judged only beyond this from the rest point
OUT_PER_PERIOD = 6          # output edges a reference period in 6x mode
# Edges and power are taken only on ten periods whose every tap-0 edge lies
# within 8 ps of lock, twice the static error limit. The long run's ten last
# periods start from its first sample, placed 6 ps long, so the window leaves
# 2 ps for the spread of that placement.
LOCK_WINDOW = 8e-12
# The first setting is trap at 3 ps, and 2.5 ps at ff, where a 3 ps step does
# not converge across the emptying of a combiner stack node (decks.step_deck).
# A run that stops on its time step is tried again at 2 ps, first with trap,
# then with gear. The default solver comes last, for an operating point that
# KLU cannot find.
FIRST_STEP = {"ff": 2.5e-12}
RETRY_SETTINGS = (("trap", 2e-12, True), ("gear", 2e-12, True), ("gear", 2e-12, False))
RTL = ROOT / "rtl"
HARNESS = ROOT / "bench" / "lock_ctrl.sv"


# ------------------------------------------------------------------------------
# Preset band
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def compile_logic(folder, band):
    """The RTL and the lock bench's register writes, compiled for d_cosim."""
    program = folder / "ctl.vvp"
    sources = [RTL / "phasemult_pkg.sv"] + sorted(
        path for path in RTL.glob("*.sv") if path.name != "phasemult_pkg.sv")
    command = ["iverilog", "-g2012", "-o", str(program), "-s", "lock_ctrl",
               f"-Plock_ctrl.BAND={band}", *map(str, sources), str(HARNESS)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {result.stderr.strip()}")
    return program


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

STANDBY_SETTLED = 0.05      # supply change over the second half of the standby run


def standby_settled(end, half, share=STANDBY_SETTLED, floor=0.5e-6):
    """True when the supply at the end lies within share of itself (or floor) of half-way."""
    if not (math.isfinite(end) and math.isfinite(half)) or end <= 0 or half <= 0:
        return False
    return abs(end - half) <= max(share * end, floor)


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
    standby_point(context)
    return figures


def standby_point(context):
    """Supply of the whole IP as the logic leaves it with the reference stopped.

    The sequencer is in reset (band 0, preset high, pfd_en low) and bias_en is
    low, because ref_lost clears both.
    """
    deck = decks.standby_deck(context.vdd, "lock bench, reference stopped, bias off")
    _, figures = spice.run(context, "standby", deck)
    names = ("standby_vctrl", "standby_clk_out", "standby_ref_lost", "standby_idd",
             "standby_idd_half")
    for name in names:
        if name not in figures:
            raise spice.SpiceError(f"standby point: {name} was not printed")
    if figures["standby_ref_lost"] < 0.9 * context.vdd:
        raise spice.SpiceError("standby point: ref_lost fell with the reference held")
    if not standby_settled(figures["standby_idd"], figures["standby_idd_half"]):
        drift = figures["standby_idd"] - figures["standby_idd_half"]
        raise spice.SpiceError(f"standby point: supply still moving, {drift * 1e6:+.2f} uA "
                               "over the second half of the run")
    print(f"standby_vctrl_v = {figures['standby_vctrl']:.4f}")
    print(f"standby_clk_out_v = {figures['standby_clk_out']:.4f}")
    print(f"standby_idd_ua = {figures['standby_idd'] * 1e6:.1f}")
    return figures


# ------------------------------------------------------------------------------
# Lock analysis
# ------------------------------------------------------------------------------

def rising_time(time, wave, vdd):
    """First time wave rises through vdd/2, or None."""
    edges = measure.crossings(time, wave, vdd / 2)
    return float(edges[0]) if edges.size else None


def flag_held(time, flag, vdd):
    """Time the logic's lock flag is asserted, and whether it stays high to the end."""
    asserted = rising_time(time, flag, vdd)
    if asserted is None:
        return None, False
    return asserted, bool(np.all(flag[time > asserted + 50e-12] > vdd / 2))


def analyse(time, tap0, tap12, clk_out, supply, vdd, period, enable, flag=None):
    """Per-cycle error from tap 0 to tap 12, settling, count and power.

    With flag (the logic's lock flag), locked also needs the flag asserted
    and held to the end of the run.
    """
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
    result["step_ps"] = [float(start_error[0]) * 1e12] + result["errors_ps"]
    if flag is not None:
        asserted, flag_on = flag_held(time, flag, vdd)
        result["flag_held"] = int(flag_on)
        if asserted is not None:
            result["flag_cycle"] = int(np.count_nonzero(ref_edges < asserted))
        result["locked"] = int(held and enough and flag_on)
    if enough:
        start = ref_edges[start_index]
        stop = start + COUNT_PERIODS * period
        out_edges = measure.crossings(time, clk_out, half)
        result["out_cycles"] = measure.count_between(out_edges, start, stop)
        result["power_mw"] = measure.average_power(time, supply, vdd, start, stop) * 1e3
    return result


# ------------------------------------------------------------------------------
# Settling run: logic and model
# ------------------------------------------------------------------------------

def settling_run(folder, params, period, cycles=SETTLE_CYCLES):
    """The RTL at full counts closed around the model; the per-cycle record."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.save(params_path)
    record = folder / "settle.json"
    record.unlink(missing_ok=True)
    sources = [RTL / "phasemult_pkg.sv"] + sorted(
        path for path in RTL.glob("*.sv") if path.name != "phasemult_pkg.sv")
    sys.path[:0] = [str(ROOT / "bench"), str(ROOT)]
    os.environ.update({"LOCK_PARAMS": str(params_path), "LOCK_PERIOD": repr(period),
                       "LOCK_CYCLES": str(cycles), "LOCK_RECORD": str(record)})
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="phasemult_ctrl", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    runner.test(test_module="lock_settle", hdl_toplevel="phasemult_ctrl", build_dir=folder,
                test_dir=folder, results_xml=str(folder / "results.xml"),
                timescale=("1ps", "1ps"), log_file=folder / "cocotb.log")
    if not record.is_file():
        raise spice.SpiceError(f"the settling run left no record, see {folder / 'cocotb.log'}")
    return json.loads(record.read_text())


def analyse_settling(record, period):
    """Lock flag, band and lock point of the settling run."""
    flag = np.asarray(record["locked"], dtype=int)
    errors = np.asarray(record["line_delay"], dtype=float) - period
    if flag.size < HOLD or flag.size != errors.size:
        raise measure.MeasureError("settling record is short or garbled")
    result = {"cal_fail": int(max(record["cal_fail"]))}
    asserted = np.flatnonzero(flag)
    held = asserted.size > 0 and bool(np.all(flag[asserted[0]:] == 1))
    result["flag_held"] = int(held)
    if asserted.size:
        result["flag_cycle"] = int(asserted[0])
    settle = measure.settled_index(errors, TOLERANCE, HOLD)
    result["settled"] = int(settle is not None and held and not result["cal_fail"])
    result["band"] = int(record["band"][-1])
    result["vctrl"] = float(record["vctrl"][-1])
    result["error_ps"] = float(errors[-1]) * 1e12
    return result


# ------------------------------------------------------------------------------
# Transistor runs in lock
# ------------------------------------------------------------------------------

class BracketError(measure.MeasureError):
    pass


def run_sequence(time, tap0, tap12, vdd, period, enable):
    """Tap-0 edges from the last one before enable, and the skew of tap 12 at each."""
    half = vdd / 2
    all_edges = measure.crossings(time, tap0, half)
    fb_edges = measure.crossings(time, tap12, half)
    before = all_edges[all_edges < enable]
    after = all_edges[all_edges > enable]
    if before.size == 0 or after.size < loop.PFD_START_CYCLES + 1:
        raise measure.MeasureError("too few reference edges around enable")
    edges = np.concatenate([before[-1:], after])
    skews = measure.lag(edges, fb_edges, period)
    if skews.size != edges.size:
        raise measure.MeasureError("a tap-0 edge has no tap-12 edge within half a period")
    return edges, skews


def compare_charges(edges, skews, time, vctrl, period):
    """Skew and vctrl change of each compare that the record holds whole.

    The PFD takes pfd_en on the first tap-0 edge after enable and compares
    from the next. The change is taken from half a period before the tap-0
    edge to half a period after it, where no pump pulse runs, so C_lf times
    it is the net charge of the compare.
    """
    edges = edges[loop.PFD_START_CYCLES:]
    skews = skews[loop.PFD_START_CYCLES:]
    inside = edges + period / 2 <= time[-1]
    before = np.interp(edges - period / 2, time, vctrl)
    after = np.interp(edges + period / 2, time, vctrl)
    return skews[inside], (after - before)[inside]


def charge_zero(skews, charges, side=FIT_SIDE):
    """Skew at which the net pump charge per compare crosses zero, between compares of both signs.

    A line is fitted through the side compares of each sign that lie
    nearest the other sign. The zero counts only when compares of each sign
    lie around it, a pumped-down compare below and a pumped-up one above,
    so it is never taken past the skews that the runs reached. A higher
    vctrl shortens the line, so a long line must pump up.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise measure.MeasureError("compare skews and charges must be equal 1-D arrays")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a compare holds a non-finite skew or charge")
    down = charges < 0
    up = charges > 0
    if not down.any() or not up.any():
        raise BracketError(f"the compares do not straddle the rest point: {np.count_nonzero(down)} "
                           f"pump down and {np.count_nonzero(up)} pump up")

    nearest_down = np.argsort(skews[down])[::-1][:side]
    nearest_up = np.argsort(skews[up])[:side]
    fit_skews = np.concatenate([skews[down][nearest_down], skews[up][nearest_up]])
    fit_charges = np.concatenate([charges[down][nearest_down], charges[up][nearest_up]])
    slope, offset = np.polyfit(fit_skews, fit_charges, 1)
    if not slope > 0:
        raise measure.MeasureError("the pump charge does not oppose the phase error")
    zero = -offset / slope

    below = np.count_nonzero(skews[down] < zero)
    above = np.count_nonzero(skews[up] > zero)
    if not below or not above:
        raise BracketError(f"the charge zero at {zero * 1e12:.2f} ps lies outside the compares of "
                           f"each sign ({below} pump down below it, {above} pump up above it)")
    return {"zero": float(zero), "slope": float(slope), "down": int(np.count_nonzero(down)),
            "up": int(np.count_nonzero(up)), "nearest_down": float(skews[down].max()),
            "nearest_up": float(skews[up].min())}


def right_direction(skews, rest, tolerance=DIRECTION_TOLERANCE, skip=FIT_SKIP):
    """Whether every move from skip on heads toward rest.

    A move is judged only from a skew more than tolerance away from rest,
    because the bias lag can carry the line a fraction of a picosecond past
    its rest point.
    """
    offsets = np.asarray(skews, dtype=float)[skip:] - rest
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("too few finite skews to judge the direction")
    moves = np.diff(offsets)
    judged = np.abs(offsets[:-1]) > tolerance
    return bool(np.all(np.sign(moves[judged]) == -np.sign(offsets[:-1][judged])))


def locked_window(edges, skews, window=LOCK_WINDOW, periods=COUNT_PERIODS):
    """First and last tap-0 edge of the run's last periods, or None if one lies beyond window."""
    if edges.size < periods + 1:
        raise measure.MeasureError(f"the run holds fewer than {periods} periods")
    if np.any(np.abs(skews[-periods - 1:]) > window):
        return None
    return float(edges[-periods - 1]), float(edges[-1])


def analyse_run(time, tap0, tap12, clk_out, supply, vctrl, vdd, period, enable):
    """Skews, compares, and the count and power of the last ten periods if they lie near lock."""
    edges, skews = run_sequence(time, tap0, tap12, vdd, period, enable)
    compare_skews, charges = compare_charges(edges, skews, time, vctrl, period)
    result = {"edges": edges, "skews": skews, "compare_skews": compare_skews,
              "charges": charges}
    window = locked_window(edges, skews)
    if window is not None:
        begin, stop = window
        out_edges = measure.crossings(time, clk_out, vdd / 2)
        result["out_cycles"] = measure.count_between(out_edges, begin, stop)
        result["power_mw"] = measure.average_power(time, supply, vdd, begin, stop) * 1e3
    return result


def analyse_pair(step, long):
    """Static error from the compares of both runs, direction of each, count and power."""
    fit = charge_zero(np.concatenate([step["compare_skews"], long["compare_skews"]]),
                      np.concatenate([step["charges"], long["charges"]]))
    rest = fit["zero"]
    start, end = step["skews"][0], step["skews"][-1]
    step_right = (right_direction(step["skews"], rest)
                  and abs(end - rest) < END_SHARE * abs(start - rest))
    long_right = right_direction(long["skews"], rest)
    if "out_cycles" not in long:
        worst = np.max(np.abs(long["skews"][-COUNT_PERIODS - 1:]))
        raise measure.MeasureError(f"the long run reaches {worst * 1e12:.2f} ps in its last "
                                   f"{COUNT_PERIODS} periods, beyond the {LOCK_WINDOW * 1e12:g} ps "
                                   "that count as locked")
    return {"phase_error_signed_ps": rest * 1e12,
            "phase_error_ps": abs(rest) * 1e12,
            "charge_slope_uv_per_ps": fit["slope"] * 1e-6,
            "compares_down": fit["down"],
            "compares_up": fit["up"],
            "nearest_down_ps": fit["nearest_down"] * 1e12,
            "nearest_up_ps": fit["nearest_up"] * 1e12,
            "start_error_ps": float(start) * 1e12,
            "end_error_ps": float(end) * 1e12,
            "long_start_error_ps": float(long["skews"][0]) * 1e12,
            "long_end_error_ps": float(long["skews"][-1]) * 1e12,
            "step_right_sign": int(step_right),
            "long_right_sign": int(long_right),
            "right_sign": int(step_right and long_right),
            "out_cycles": long["out_cycles"],
            "power_mw": long["power_mw"]}


def lagged(time, wave, tau):
    """wave through a first-order lag of time constant tau, settled at the start."""
    wave = np.asarray(wave, dtype=float)
    if not tau > 0:
        return wave.copy()
    share = 1 - np.exp(-np.diff(time) / tau)
    out = np.empty_like(wave)
    out[0] = wave[0]
    for index in range(1, wave.size):
        out[index] = out[index - 1] + share[index - 1] * (wave[index] - out[index - 1])
    return out


def end_anchor(run, period, tau):
    """Skew of a run's last sample, and the vctrl that its line saw.

    The last sample times the pass that began a period earlier, and the
    stage bias follows vctrl with the lag tau, so vctrl is taken through
    that lag half a period before the last tap-0 edge.
    """
    bias = lagged(run["time"], run["vctrl"], tau)
    seen = np.interp(run["edges"][-1] - period / 2, run["time"], bias)
    return float(seen), float(run["skews"][-1])


def long_start(params, band, anchor_vctrl, anchor_skew, target=LONG_TARGET):
    """vctrl at which the long run's first sample reads target, from an anchor on the model."""
    shift = target - anchor_skew
    anchor = params.line_delay(anchor_vctrl, band)

    def miss(vctrl):
        return params.line_delay(vctrl, band) - anchor - shift

    low, high = params.vlo, params.vhi
    if np.sign(miss(low)) == np.sign(miss(high)):
        raise spice.SpiceError(f"no vctrl in the window puts the line {target * 1e12:g} ps long")
    return float(brentq(miss, low, high, xtol=1e-7))


def step_settings(context):
    """Integration settings of a transistor run, first try and retries, for the corner's models."""
    first = FIRST_STEP.get(spice.model_card(context), 3e-12)
    return (("trap", first, True),) + RETRY_SETTINGS


def transistor_run(context, name, band, vctrl0, period, cycles, label, solution=None):
    """The whole IP from its DC point at vctrl0, run-in, then cycles compares.

    With solution, the DC point of another run, the first try starts its own
    DC point from there, and the tries from zero follow. The result holds
    this run's DC point under "solution".
    """
    enable = STEP_START + STEP_RUN_IN * period
    periods = STEP_RUN_IN + cycles + 1
    stop = STEP_START + periods * period
    title = f"lock bench, transistors in lock, {label}, band {band}"

    def deck(setting, start=None):
        return decks.step_deck(band, context.vdd, period, periods, vctrl0, enable, title, setting,
                               STEP_START, f"{name}.txt", start)

    settings = step_settings(context)
    bodies = [(deck(setting), spice.setting_text(*setting)) for setting in settings]
    if solution:
        bodies.insert(0, (deck(settings[0], solution),
                          spice.setting_text(*settings[0]) + " from the step run's DC point"))
    tries = [(name if attempt == 0 else f"{name}_retry{attempt}", body, setting)
             for attempt, (body, setting) in enumerate(bodies)]
    progress(f"{name} run: {label}, vctrl {vctrl0:.4f} V, {periods} periods ({stop * 1e9:.1f} ns)")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    used = spice.run_tries(context, tries, timeout=LOOP_TIMEOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    try:
        own = decks.start_nodes(decks.initial_solution((context.workdir / f"{used}.log").read_text()))
    except ValueError as error:
        raise spice.SpiceError(f"{used}: {error}") from error
    time, (tap0, tap12, clk_out, vctrl, current, _) = spice.read_table(
        context.workdir / f"{name}.txt", len(decks.STEP_PROBES))
    progress(f"{name} run: {time[-1] * 1e9:.1f} ns simulated in {cpu:.0f} CPU-s")

    # ngspice gives a source's current into its + node, so the supply draw is -i(Vdd)
    result = analyse_run(time, tap0, tap12, clk_out, -current, vctrl, context.vdd, period, enable)
    result.update({"vctrl0": vctrl0, "cpu_s": cpu, "cycles": periods, "time": time,
                   "solution": own,
                   "vctrl": vctrl, "time_ns": (time[::20] * 1e9).tolist(),
                   "vctrl_v": vctrl[::20].tolist()})
    return result


# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------

def bias_pole(params, period):
    """Lag of the stage bias behind vctrl, its pole, and the pole over the widest loop.

    The loop bandwidths are the model's at vlo, vhi and the lock point of
    the band that the model's search keeps at period.
    """
    tau = params.bias_tau
    if not tau > 0:
        raise loop.LoopError(f"bias lag of {tau * 1e9:g} ns was not measured")
    bandwidths = model_bench.loop_bandwidths(params, period)
    widest = max(bandwidths["ends"] + [bandwidths["at_lock"]])
    pole = 1 / (2 * np.pi * tau)
    return {"bias_lag_ns": tau * 1e9, "bias_pole_mhz": pole / 1e6,
            "bias_pole_ratio": pole / widest}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def progress(text):
    spice.progress("lock", text)


def two_runs(context, params, period):
    progress("settling run, logic at full counts around the model")
    record = settling_run(context.workdir / "settle", params, period)
    settle = analyse_settling(record, period)
    trace = {"vctrl_v": record["vctrl"], "flag": record["locked"],
             "error_ps": [(delay - period) * 1e12 for delay in record["line_delay"]]}
    band = settle["band"]
    print(f"settle_band = {band}")
    print(f"settle_flag_cycle = {settle.get('flag_cycle', -1)}")
    print(f"settle_flag_held = {settle['flag_held']}")
    print(f"settle_cal_fail = {settle['cal_fail']}")
    print(f"settle_vctrl_v = {settle['vctrl']:.5f}")
    print(f"settle_error_ps = {settle['error_ps']:.3f}")
    progress(f"operating point in band {band}")
    operating_point(context, band)

    # Step run, line short
    gain = params.line_gain(settle["vctrl"], band)
    vctrl0 = min(settle["vctrl"] + STEP_SHARE * period / gain, params.vhi)
    step = transistor_run(context, "step", band, vctrl0, period, STEP_CYCLES, "line short")
    predicted = loop.step_response(params, band, period, vctrl0, step["skews"].size)
    model_error = compare.model_error_pct(step["skews"], predicted)
    print(f"step_cpu_s = {step['cpu_s']:.1f}")
    print(f"step_cycles = {step['cycles']}")
    print(f"step_cpu_s_per_cycle = {step['cpu_s'] / step['cycles']:.2f}")
    print(f"model_error_pct = {model_error:.4g}")

    # Long run, placed from the step run's end
    # The model's gain across the whole step is about 6% above the
    # transistors' at tt, so the long run is placed from the step run's last
    # sample, which lies much nearer lock. Its DC point starts from the step
    # run's, because from zero under KLU it was not found at ss, 0.665 V,
    # 125 C, passives 0.8, wire scale 2 and 400 MHz for a vctrl of 0.28 V or
    # less.
    long_vctrl = long_start(params, band, *end_anchor(step, period, params.bias_tau))
    long = transistor_run(context, "long", band, long_vctrl, period, LONG_CYCLES, "line long",
                          step["solution"])
    print(f"long_vctrl0_v = {long_vctrl:.5f}")
    print(f"long_cpu_s = {long['cpu_s']:.1f}")
    print(f"long_cycles = {long['cycles']}")
    print(f"long_cpu_s_per_cycle = {long['cpu_s'] / long['cycles']:.2f}")

    result = analyse_pair(step, long)
    count_right = result["out_cycles"] == OUT_PER_PERIOD * COUNT_PERIODS
    result["locked"] = int(settle["settled"] and result["right_sign"] and count_right)
    for key in ("start_error_ps", "end_error_ps", "long_start_error_ps", "long_end_error_ps",
                "compares_down", "compares_up", "nearest_down_ps", "nearest_up_ps",
                "phase_error_signed_ps", "phase_error_ps", "charge_slope_uv_per_ps",
                "step_right_sign", "long_right_sign", "right_sign", "out_cycles", "power_mw"):
        print(f"{key} = {result[key]:.4g}")
    print(f"locked = {result['locked']}")

    reasons = [text for text, failed in (
        ("the settling run did not hold its lock flag", not settle["settled"]),
        ("a run moved away from its rest point", not result["right_sign"]),
        (f"{result['out_cycles']} output edges", not count_right)) if failed]
    result["summary"] = (
        f"{context.corner}: {'locked' if result['locked'] else 'NOT locked'}, "
        f"static phase offset {result['phase_error_signed_ps']:+.2f} ps between "
        f"{result['compares_down']} compares pumping down and {result['compares_up']} pumping up, "
        f"{result['out_cycles']} output edges in ten periods, {result['power_mw']:.2f} mW"
        + (f" ({', '.join(reasons)})" if reasons else "") + ".")
    result.update({"step_ps": (step["skews"] * 1e12).tolist(),
                   "long_ps": (long["skews"] * 1e12).tolist(),
                   "model_step_ps": (predicted * 1e12).tolist(),
                   "model_error_pct": model_error,
                   "vctrl0": vctrl0, "long_vctrl0": long_vctrl,
                   "step_cpu_s": step["cpu_s"], "long_cpu_s": long["cpu_s"],
                   "time_ns": step["time_ns"], "vctrl_v": step["vctrl_v"],
                   "long_time_ns": long["time_ns"], "long_vctrl_v": long["vctrl_v"],
                   "settle": settle, "settle_trace": trace, "band": band})
    return result


def full_run(context, params, period, cycles, band):
    """The logic inside the transistor deck, from the DC point in reset to lock."""
    operating_point(context, 0)
    program = compile_logic(context.workdir, band)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    tries = [("loop" if attempt == 0 else f"loop_retry{attempt}",
              decks.lock_deck(context.vdd, period, cycles,
                              f"lock bench, logic in the loop, band {band}", program, max_step),
              spice.setting_text("gear", max_step))
             for attempt, max_step in enumerate(MAX_STEPS)]
    spice.run_tries(context, tries, again=spice.stopped_on_step, timeout=LOOP_TIMEOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (tap0, tap12, clk_out, vctrl, current, _, pfd_en, flag) = spice.read_table(
        context.workdir / "lock.txt", len(decks.LOCK_PROBES))
    enable = rising_time(time, pfd_en, context.vdd)
    if enable is None:
        raise spice.SpiceError("the logic never raised pfd_en")
    result = analyse(time, tap0, tap12, clk_out, -current, context.vdd, period, enable, flag)
    measured = np.array(result["step_ps"][:COMPARE_CYCLES]) * 1e-12
    predicted = loop.step_response(params, band, period, params.vhi, measured.size)
    result["model_error_pct"] = compare.model_error_pct(measured, predicted)
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / cycles:.2f}")
    print(f"initial_error_pct = {result['initial_error_pct']:.2f}")
    for key in ("settle_cycles", "flag_cycle", "phase_error_signed_ps", "phase_error_ps",
                "out_cycles", "power_mw", "model_error_pct"):
        if key in result:
            print(f"{key} = {result[key]:.4g}")
    print(f"flag_held = {result['flag_held']}")
    print(f"locked = {result['locked']}")
    verdict = "locked" if result["locked"] else "NOT locked"
    offset = (f"static phase offset {result['phase_error_signed_ps']:+.2f} ps"
              if "phase_error_signed_ps" in result else "never settled")
    edges = f"{result['out_cycles']} output edges" if "out_cycles" in result else "no edge count"
    result["summary"] = f"{context.corner}, logic in the deck: {verdict}, {offset}, {edges}."
    step = max(1, time.size // 4000)
    result.update({"band": band, "time_ns": (time[::step] * 1e9).tolist(),
                   "vctrl_v": vctrl[::step].tolist(), "flag_v": flag[::step].tolist()})
    if result["initial_error_pct"] < 100 * START_ERROR:
        raise spice.SpiceError(f"the loop started only {result['initial_error_pct']:.1f}% of a period "
                               "from lock")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--freq-mhz", type=float, default=667.0)
    parser.add_argument("--full", action="store_true",
                        help="the logic inside the transistor deck, from reset to lock")
    parser.add_argument("--cycles", type=int, default=80, help="reference cycles of a full run")
    parser.add_argument("--band", type=int, default=None, help="preset band of a full run")
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("lock_full" if args.full else "lock", args.corner, args.wire_scale)
    period = 1e-6 / args.freq_mhz
    progress(f"block decks and bias lag at {context.corner}")
    params = model_bench.measure(context.child("model"), 1 / period, search_only=True, lag=True)
    blocks_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    progress(f"block decks done in {blocks_cpu:.0f} CPU-s")
    pole = bias_pole(params, period)
    for key, value in pole.items():
        print(f"{key} = {value:.4g}")
    if args.full:
        band = args.band if args.band is not None else pick_band(params.delay[:, -1], period)
        result = full_run(context, params, period, args.cycles, band)
    else:
        result = two_runs(context, params, period)
    result.update(pole)
    result.update({"corner": context.corner, "period_ns": period * 1e9,
                   "wire_scale": context.values["wire_scale"], "full": args.full})
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    for path in [context.workdir / "lock.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    sys.stdout.flush()
    if "summary" in result:
        progress(result["summary"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, loop.LoopError,
            compare.CompareError) as failure:
        sys.stdout.flush()
        print(f"lock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
