#!/usr/bin/env python3
# ==============================================================================
# monitor.py : duty trips of the production-test monitor
# ==============================================================================
"""Duty trips of the duty detector over the mismatch seeds at 400 and 667 MHz.

Each seed's comparator offset comes from strobes with DC levels on clk_out
and clk_outb, and is mapped to a duty through the averages that the nominal
output buffer gives at three duties under the detector's load. The whole
chain, output buffer into the detector, is then swept with shifted edges at
one seed. Prints duty_trip_low_pct and duty_trip_high_pct once a seed and
frequency.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import measure, spice  # noqa: E402

DETECTOR     = Path(__file__).resolve().parents[1] / "cells" / "dutydet.sp"
FREQUENCIES  = (400e6, 667e6)
SEEDS        = tuple(range(1, 21))
CHAIN_SEED   = 1
JOBS         = 2

# Output buffer input
X_EDGE       = 25e-12     # linear edges of x, near the combiner's at 4 GHz
X_OHMS       = 500        # source impedance of x
LOAD         = 50e-15     # next stage on clk_out
MAP_DUTIES   = (0.43, 0.50, 0.57)
SETTLE       = 2          # output cycles at each duty before the measured period
LEAD         = 0.2e-9

# Strobe
STROBE_EDGE  = 40e-12     # 20 ps stopped on a step too small at the strobe at ff
STROBE_OHMS  = 200
STROBE_FIRST = 0.05e-9
STROBE_READ  = 0.2e-9     # flag read this long after the strobe rises
SPAN         = 0.012      # volts of input difference either side, over 5 sigma
STEPS        = 7          # bisection steps, a final bracket of 190 uV
OFFSET_STOP  = STROBE_FIRST + STROBE_READ

# Whole chain
CHAIN_MARGIN = 0.0025     # duty shift inside and outside the computed trip
CHAIN_CYCLES = 3          # reference periods, each with a strobe
CHAIN_LEAD   = 20e-12     # x held before its first edge, short so the averages hardly move
MAX_STEP     = 1e-12
OFFSET_STEP  = 2e-12      # 5 ps stopped on a step too small at the strobe
OFFSET_TRIES = (("trap", OFFSET_STEP, False), ("trap", 1e-12, True), ("gear", 1e-12, False))
FIRST_STEP   = 0.1e-12    # 1 ps stopped at the first time point of a few DC points at ff

OFFSET = re.compile(r"^\s*\d+\s*:\s*(n\.(x[^.\s]+)\.\S+)\s.*?\bdelvtrand\s*=\s*(\S+)",
                    re.IGNORECASE | re.MULTILINE)
STEP_LINE = re.compile(r"^bisect sel (\d) u (\S+) flag (\S+) end (\S+)\s*$", re.MULTILINE)
BRACKET_LINE = re.compile(r"^bracket sel (\d) lo (\S+) hi (\S+)\s*$", re.MULTILINE)


class MonitorError(ValueError):
    pass


def reset_nodesets(vdd):
    """Both comparators in reset and both output latches in their passing state.

    Each latch is bistable between strobes, and the bisection's DC points
    follow a strobed run whose state is far from reset. From there gmin
    stepping failed or left a DC point from which the next strobe stopped on
    a step too small at ff, so every DC point starts from the reset state.
    """
    high = [f"v(xdet.{node})={vdd:.4f}" for node in ("clk_lo_b", "clk_hi_b", "pass_lo", "pass_hi")]
    low = [f"v(xdet.{node})=0" for node in ("clk_lo", "clk_hi", "fail_lo", "fail_hi")]
    for half in ("xlo", "xhi"):
        high += [f"v(xdet.{half}.{node})={vdd:.4f}" for node in ("rawp", "rawn", "dp", "dn")]
        low += [f"v(xdet.{half}.{node})=0" for node in ("setp", "setn")]
    return ".nodeset " + " ".join(high + low)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def x_segments(frequencies, duties, lead=LEAD, settle=SETTLE):
    """Start, output period and duty of each segment of x, in run order.

    Each segment holds one duty of clk_out at one frequency for settle output
    cycles and then one reference period (six output cycles). One more cycle
    closes the last period.
    """
    segments = []
    start = lead
    for frequency in frequencies:
        period = 1 / (6 * frequency)
        for duty in duties:
            segments.append((start, period, duty))
            start += (settle + 6) * period
    return segments, start + segments[-1][1]


def x_wave(segments, vdd, settle=SETTLE, edge=X_EDGE):
    """x is low while clk_out is high, so each output cycle opens on a falling x edge."""
    points = [(0.0, vdd)]
    for index, (start, period, duty) in enumerate(segments):
        for cycle in range(settle + 6 + (index == len(segments) - 1)):
            fall = start + cycle * period
            rise = fall + duty * period
            points += [(fall, vdd), (fall + edge, 0.0), (rise, 0.0), (rise + edge, vdd)]
    return points


def strobe_wave(first, period, count, vdd, edge=STROBE_EDGE):
    """count strobes of half a period, rising at first + k * period."""
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = first + index * period
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + edge, 0.0)]
    return points


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Every deck places the detector first and the output buffer second, so a seed
# draws the same offsets for both cells in every deck that holds them. The
# logs' listings show it.

def mapping_deck(vdd, mismatch, detector=True, output="map.txt"):
    """Output buffer with real x edges at each mapping duty and frequency.

    The detector loads clk_out and clk_outb, its strobe held low. Its averages
    start at half the supply, the middle of the mapped duties. A node 50 mV
    away from it changes the load current by about 0.2 uA, which moves the
    means by under 0.1 mV.
    """
    segments, stop = x_segments(FREQUENCIES, MAP_DUTIES)
    lines = ["* monitor bench, output buffer averages" + (", mismatch" if mismatch else ""),
             f"Vdd      vdd      0 {vdd:.4f}",
             f"Vdet     vdd_det  0 {vdd:.4f}",
             "Vss      vss      0 0",
             *(["", ".param mismatch = 1"] if mismatch else []),
             "",
             f"Vx_src   x_src    0 {pwl(x_wave(segments, vdd))}",
             f"Rx       x_src    x {X_OHMS}"]
    if detector:
        lines += ["Vclk     clk      0 0",
                  "Vsel     sel      0 0",
                  "xdet     clk_out clk_outb clk sel flag vdd_det vss dutydet",
                  reset_nodesets(vdd),
                  f".ic v(xdet.avg_out)={vdd / 2:.4f} v(xdet.avg_outb)={vdd / 2:.4f} "
                  f"v(xdet.ref_lo)={0.46 * vdd:.4f} v(xdet.ref_hi)={0.46 * vdd:.4f}"]
    lines += ["xbuf     x clk_out clk_outb vdd vss outbuf",
              f"Cload    clk_out  vss {LOAD:.3e}",
              "",
              f".tran 1p {stop:.5e} 0 {MAX_STEP:.1e}",
              ".options method=trap abstol=1e-10 vntol=1e-5 klu",
              ".control",
              *(["listing e"] if mismatch else []),
              "run",
              f"wrdata {output} v(clk_out) v(clk_outb)",
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines), segments, stop


def offset_deck(vdd, levels, mismatch, span=SPAN, steps=STEPS, klu=False, method="trap",
                step=OFFSET_STEP):
    """Bisection of the input difference at which flag turns, for sel = 0 and 1.

    For each sel, clk_out and clk_outb are DC levels levels[sel] apart from u,
    which moves them in opposite directions, so the reference stays put. Every
    step starts from the DC point at its levels, where the averages equal the
    levels.
    """
    period = 1 / max(FREQUENCIES)
    stop = OFFSET_STOP
    lines = ["* monitor bench, comparator offset" + (", mismatch" if mismatch else ""),
             f"Vdd      vdd      0 {vdd:.4f}",
             f"Vdet     vdd_det  0 {vdd:.4f}",
             "Vss      vss      0 0",
             *(["", ".param mismatch = 1"] if mismatch else []),
             "",
             f"Vout     clk_out  0 dc {levels[0][0]:.5f}",
             f"Voutb    clk_outb 0 dc {levels[0][1]:.5f}",
             "Vsel     sel      0 dc 0",
             f"Vclk_src clk_src  0 {pwl(strobe_wave(STROBE_FIRST, period, 1, vdd))}",
             f"Rclk     clk_src  clk {STROBE_OHMS}",
             "xdet     clk_out clk_outb clk sel flag vdd_det vss dutydet",
             reset_nodesets(vdd),
             "",
             f".options method={method} abstol=1e-10 vntol=1e-5" + (" klu" if klu else ""),
             ".control",
             *(["listing e"] if mismatch else []),
             "op",
             "print v(xdet.ref_lo) v(xdet.ref_hi) v(xdet.avg_out) v(xdet.avg_outb) v(clk_out) v(clk_outb)",
             "destroy all"]
    for sel, level in ((0, 0.0), (1, vdd)):
        low, high = levels[sel]
        # A high flag at u puts the turn below u for sel = 1 and above it for sel = 0.
        failed, passed = ("hi", "lo") if sel else ("lo", "hi")
        lines += [f"alter vsel dc = {level:.4f}",
                  f"let lo = {-span}",
                  f"let hi = {span}",
                  "let n = 0",
                  f"while n < {steps}",
                  *("  " + line for line in bisect_step(sel, low, high, stop, "(lo + hi) / 2", step)),
                  f"  if last > {vdd / 2:.4f}",
                  f"    let {failed} = u",
                  "  else",
                  f"    let {passed} = u",
                  "  end",
                  "  destroy $curplot",
                  "  let n = n + 1",
                  "end",
                  f"echo bracket sel {sel} lo $&lo hi $&hi"]
    lines += ["echo spice_done", ".endc", ".end", ""]
    return "\n".join(lines)


def bisect_step(sel, low, high, stop, value, step=OFFSET_STEP):
    """Control lines of one strobed run at u = value, echoing u and the last flag."""
    return [f"let u = {value}",
            f"let level_out = {low:.6f} + u",
            f"let level_outb = {high:.6f} - u",
            "alter vout dc = $&level_out",
            "alter voutb dc = $&level_outb",
            f"tran {FIRST_STEP:.1e} {stop:.5e} 0 {step:.1e}",
            "let last = v(flag)[length(v(flag)) - 1]",
            "let finish = time[length(time) - 1]",
            f"echo bisect sel {sel} u $&u flag $&last end $&finish"]


def chain_deck(vdd, frequency, duty, sel, start, output="chain.txt"):
    """Output buffer into the detector at one duty, strobed once a reference period.

    The averages start where the same buffer's waveform puts them (start), a
    state that the detector reaches by itself after some 20 time constants,
    in place of a settling run of microseconds.
    """
    segments = [(CHAIN_LEAD, 1 / (6 * frequency), duty)]
    cycles = 6 * CHAIN_CYCLES + SETTLE
    period = 1 / frequency
    first = CHAIN_LEAD + SETTLE / (6 * frequency) + period / 3
    stop = first + (CHAIN_CYCLES - 0.1) * period
    reference, selected = ("ref_hi", "avg_outb") if sel else ("ref_lo", "avg_out")
    lines = ["* monitor bench, whole chain, mismatch",
             f"Vdd      vdd      0 {vdd:.4f}",
             f"Vdet     vdd_det  0 {vdd:.4f}",
             "Vss      vss      0 0",
             "",
             ".param mismatch = 1",
             "",
             f"Vx_src   x_src    0 {pwl(x_wave(segments, vdd, settle=cycles - 6))}",
             f"Rx       x_src    x {X_OHMS}",
             f"Vsel     sel      0 dc {vdd if sel else 0:.4f}",
             f"Vclk_src clk_src  0 {pwl(strobe_wave(first, period, CHAIN_CYCLES, vdd))}",
             f"Rclk     clk_src  clk {STROBE_OHMS}",
             "xdet     clk_out clk_outb clk sel flag vdd_det vss dutydet",
             reset_nodesets(vdd),
             f".ic v(xdet.avg_out)={start['avg_out']:.6f} v(xdet.avg_outb)={start['avg_outb']:.6f} "
             f"v(xdet.ref_lo)={start['ref_lo']:.6f} v(xdet.ref_hi)={start['ref_hi']:.6f}",
             "xbuf     x clk_out clk_outb vdd vss outbuf",
             f"Cload    clk_out  vss {LOAD:.3e}",
             "",
             f".tran 1p {stop:.5e} 0 {MAX_STEP:.1e}",
             ".options method=trap abstol=1e-10 vntol=1e-5 klu",
             ".control",
             "listing e",
             "run",
             f"wrdata {output} v(clk_out) v(flag) v(xdet.{reference}) v(xdet.{selected}) i(vdet)",
             "echo spice_done",
             ".endc",
             ".end", ""]
    strobes = first + period * np.arange(CHAIN_CYCLES)
    return "\n".join(lines), strobes, stop


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def duty_and_mean(time, volts, vdd, start, period, cycles=6):
    """Duty of a wave from its vdd/2 crossings over one period, and its mean there.

    The period opens on the first rising edge after start and holds cycles
    output cycles, and the duty is the high time over the period, as the
    mismatch bench takes it for clk_out.
    """
    time, volts = measure._check(time, volts)
    rising = measure.crossings(time, volts, vdd / 2, "rise")
    falling = measure.crossings(time, volts, vdd / 2, "fall")
    rising = rising[rising > start]
    if rising.size < cycles + 1:
        raise MonitorError(f"{rising.size} rising edges after {start * 1e9:.3f} ns, "
                           f"{cycles + 1} needed")
    opening = rising[0]
    closing = rising[cycles]
    if abs(closing - opening - period) > 0.05 * period:
        raise MonitorError(f"{cycles} cycles take {(closing - opening) * 1e12:.1f} ps, "
                           f"not {period * 1e12:.1f} ps")
    ups = rising[:cycles]
    downs = falling[(falling > opening) & (falling < closing)]
    if downs.size != cycles or np.any(downs < ups) or np.any(downs[:-1] > ups[1:]):
        raise MonitorError(f"{downs.size} falling edges between {cycles} rising ones")
    duty = float(np.sum(downs - ups) / period)
    inside = (time > opening) & (time < opening + period)
    window = np.concatenate([[opening], time[inside], [opening + period]])
    values = np.interp(window, time, volts)
    mean = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(window)) / period)
    return duty, mean


def averages(time, out, outb, vdd, segments, settle=SETTLE):
    """Duty of clk_out and the means of clk_out and clk_outb in each segment."""
    rows = []
    for start, period, _ in segments:
        opening = start + (settle - 0.5) * period
        duty, mean_out = duty_and_mean(time, out, vdd, opening, 6 * period)
        _, mean_outb = duty_and_mean(time, vdd - np.asarray(outb, dtype=float), vdd,
                                     opening, 6 * period)
        rows.append((duty, mean_out, vdd - mean_outb))
    return rows


# ------------------------------------------------------------------------------
# Offset and trips
# ------------------------------------------------------------------------------

def bisection(text, sel, vdd, span=SPAN, stop=OFFSET_STOP):
    """Input difference at which flag turns, from the steps and bracket that a deck echoed.

    With sel = 0 a high flag puts the turn above u, with sel = 1 below it. A
    bracket that still touches an end of the span means that the turn lies
    outside it. Returns the middle of the final bracket and its width.
    """
    found = [(float(u), float(flag), float(end)) for chosen, u, flag, end in STEP_LINE.findall(text)
             if int(chosen) == sel]
    if any(end < stop * 0.999 for _, _, end in found):
        raise MonitorError(f"sel {sel}: a strobed run ended before its flag was read")
    steps = [(u, flag) for u, flag, _ in found]
    brackets = [(float(low), float(high)) for chosen, low, high in BRACKET_LINE.findall(text)
                if int(chosen) == sel]
    if len(steps) < 2 or len(brackets) != 1:
        raise MonitorError(f"sel {sel}: {len(steps)} bisection steps and {len(brackets)} "
                           f"brackets read")
    flags = np.array([flag for _, flag in steps])
    if not np.all(np.isfinite(flags)) or np.any((flags > 0.2 * vdd) & (flags < 0.8 * vdd)):
        raise MonitorError(f"sel {sel}: a flag is not at a rail when read")
    low, high = brackets[0]
    failing = [u for u, flag in steps if flag > vdd / 2]
    passing = [u for u, flag in steps if flag <= vdd / 2]
    if sel == 0:
        below, above = max(failing, default=-span), min(passing, default=span)
    else:
        below, above = max(passing, default=-span), min(failing, default=span)
    if not below < above:
        raise MonitorError(f"sel {sel}: flag does not turn once inside the span")
    if abs(below - low) > 1e-9 or abs(above - high) > 1e-9:
        raise MonitorError(f"sel {sel}: the echoed bracket {low:g} to {high:g} does not match "
                           f"the steps")
    if low <= -span * (1 - 1e-9) or high >= span * (1 - 1e-9):
        raise MonitorError(f"sel {sel}: the turn lies outside the span of {span * 1e3:g} mV")
    return (low + high) / 2, high - low


def trip(rows, ratio, offset, sel):
    """Duty at which the comparator input difference meets its offset.

    rows holds (duty, mean of clk_out, mean of clk_outb) at each mapping duty,
    ratio the reference over the sum of both outputs, and offset the
    difference ref - selected average at which flag turns. The difference is
    interpolated between the neighbouring duties that bracket the offset; a
    trip outside the mapped duties fails rather than extrapolate.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
        raise MonitorError("two or more rows of duty and both means needed")
    if not np.all(np.isfinite(rows)) or not np.isfinite(ratio) or not np.isfinite(offset):
        raise MonitorError("non-finite duty, mean, ratio or offset")
    rows = rows[np.argsort(rows[:, 0])]
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MonitorError("repeated mapping duty")
    duty, mean_out, mean_outb = rows.T
    selected = mean_out if sel == 0 else mean_outb
    margin = ratio * (mean_out + mean_outb) - selected - offset
    for index in range(duty.size - 1):
        first, second = margin[index], margin[index + 1]
        if first == 0:
            return float(duty[index])
        if (first > 0) != (second > 0) or second == 0:
            fraction = first / (first - second)
            return float(duty[index] + fraction * (duty[index + 1] - duty[index]))
    raise MonitorError(f"sel {sel}: the trip lies outside the mapped duties "
                       f"{duty[0] * 100:.2f} to {duty[-1] * 100:.2f}%")


def means_at(rows, duty):
    """Means of clk_out and clk_outb at a duty, interpolated inside the mapped ones."""
    rows = np.asarray(rows, dtype=float)
    rows = rows[np.argsort(rows[:, 0])]
    if not rows[0, 0] <= duty <= rows[-1, 0]:
        raise MonitorError(f"duty {duty * 100:.2f}% lies outside the mapped duties")
    return (float(np.interp(duty, rows[:, 0], rows[:, 1])),
            float(np.interp(duty, rows[:, 0], rows[:, 2])))


def setting_for(rows, duty, settings=MAP_DUTIES):
    """Duty set on x that gives a duty of clk_out, interpolated between the mapped ones."""
    measured = np.asarray([row[0] for row in rows], dtype=float)
    if measured.size != len(settings) or np.any(np.diff(measured) <= 0):
        raise MonitorError("the mapped duties of clk_out do not rise with the settings")
    if not measured[0] <= duty <= measured[-1]:
        raise MonitorError(f"duty {duty * 100:.2f}% lies outside the mapped duties")
    return float(np.interp(duty, measured, settings))


def settled_flag(flags, vdd):
    """The flag read after each strobe, which must agree from the first on."""
    flags = np.asarray(flags, dtype=float)
    if flags.size == 0 or not np.all(np.isfinite(flags)):
        raise MonitorError("no flag read")
    high = flags > vdd / 2
    if np.any((flags > 0.2 * vdd) & (flags < 0.8 * vdd)):
        raise MonitorError("flag sits between the rails at a read")
    if not np.all(high == high[0]):
        raise MonitorError(f"flag changes between strobes: {''.join(str(int(h)) for h in high)}")
    return bool(high[0])


def flag_delay(time, flag, vdd, strobe, edge=STROBE_EDGE):
    """Time from the middle of the strobe's rising edge to the first rise of flag, or None."""
    rises = measure.crossings(time, flag, vdd / 2, "rise")
    rises = rises[rises > strobe]
    return float(rises[0] - strobe - edge / 2) if rises.size else None


def offsets(log, blocks=("xbuf", "xdet")):
    """Threshold offset of every FinFET of the buffer and detector, from a deck's listing."""
    found = {}
    for name, block, value in OFFSET.findall(log):
        if block.lower() in blocks:
            found[name.lower()] = float(value)
    if not found or not any(found.values()):
        raise MonitorError("the log lists no offset of the buffer and detector")
    return found


def same_offsets(first, second, what):
    if first != second:
        moved = sorted(name for name in first.keys() | second.keys()
                       if first.get(name) != second.get(name))
        raise MonitorError(f"{what}: {len(moved)} offsets differ, {moved[0]} first")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def with_detector(context, text):
    """A deck with the detector's own file included when the cell netlist lacks it.

    The detector holds two comparators, so sign-off hands over the comparator
    as a leaf and the deck includes the detector, as it does for the other
    cells that hold cells.
    """
    title, _, rest = text.partition("\n")
    netlist = context.netlist.read_text().lower()
    if not re.search(r"^\s*\.subckt\s+dutydet\b", netlist, re.MULTILINE):
        rest = f".include {DETECTOR}\n" + rest
    return title + "\n" + rest


def run(context, name, text, tries=None):
    """A deck under KLU and then, after a stop, on the default solver; its log and name."""
    if tries is None:
        tries = spice.klu_then_default(name, with_detector(context, text), "trap", MAX_STEP)
    used = spice.run_tries(context, tries, again=stopped)
    return (context.workdir / f"{used}.log").read_text(), used


def stopped(error):
    return spice.stopped_on_step(error) or spice.stopped_at_dc(error)


def mapping(context, mismatch, detector=True, name="map"):
    text, segments, stop = mapping_deck(context.vdd, mismatch, detector, f"{name}.txt")
    log, _ = run(context, name, text)
    time, (out, outb) = spice.read_table(context.workdir / f"{name}.txt", 2)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{name}: transient ended at {time[-1]:.3e} s, before {stop:.3e} s")
    rows = averages(time, out, outb, context.vdd, segments)
    per_frequency = {}
    for index, frequency in enumerate(FREQUENCIES):
        per_frequency[frequency] = rows[index * len(MAP_DUTIES):(index + 1) * len(MAP_DUTIES)]
    return per_frequency, log


def offset_run(context, mismatch, name="offset"):
    """Comparator offsets for sel = 0 and 1 and the reference ratio at the DC point.

    Each offset is ref - selected average at the turn, with ref taken as the
    ratio times the sum of the turn's levels, so that leakage at the averages
    counts in the offset.
    """
    vdd = context.vdd
    levels = {0: (0.46 * vdd, 0.54 * vdd), 1: (0.54 * vdd, 0.46 * vdd)}
    tries = []
    for method, step, klu in OFFSET_TRIES:
        text = offset_deck(vdd, levels, mismatch, klu=klu, method=method, step=step)
        tries.append((name if not tries else f"{name}_retry{len(tries)}",
                      with_detector(context, text), spice.setting_text(method, step, klu)))
    log, _ = run(context, name, None, tries)
    point = {}
    for node in ("xdet.ref_lo", "xdet.ref_hi", "xdet.avg_out", "xdet.avg_outb", "clk_out",
                 "clk_outb"):
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise MonitorError(f"{name}: v({node}) at the DC point is not in the log")
        point[node] = float(match.group(1))
    total = point["clk_out"] + point["clk_outb"]
    found = {"drop_out": point["clk_out"] - point["xdet.avg_out"],
             "drop_outb": point["clk_outb"] - point["xdet.avg_outb"]}
    for sel, which in ((0, "low"), (1, "high")):
        ratio = point["xdet.ref_lo" if sel == 0 else "xdet.ref_hi"] / total
        turn, width = bisection(log, sel, vdd)
        level_out, level_outb = levels[sel][0] + turn, levels[sel][1] - turn
        selected = level_outb if sel else level_out
        found[which] = {"ratio": ratio, "offset": ratio * (level_out + level_outb) - selected,
                        "width": width}
    return found, log


def seed_offsets(context, seed):
    sub = spice.seed_context(context, seed)
    comparator, log = offset_run(sub, True)
    spice.progress("monitor", f"seed {seed}, offsets {comparator['low']['offset'] * 1e3:+.3f} "
                   f"and {comparator['high']['offset'] * 1e3:+.3f} mV")
    return {"comparator": comparator, "offsets": offsets(log, ("xdet",))}


def trips_of(rows, comparator):
    """Low and high trip of one seed at each frequency, from the nominal averages."""
    return {frequency: tuple(trip(rows[frequency], comparator[which]["ratio"],
                                  comparator[which]["offset"], sel)
                             for sel, which in ((0, "low"), (1, "high")))
            for frequency in FREQUENCIES}


def chain_run(context, result, rows, drawn, frequency, sel, duty, name):
    """Flag of the whole chain at one duty of clk_out, from the seed's own averages."""
    rows = rows[frequency]
    mean_out, mean_outb = means_at(rows, duty)
    setting = setting_for(rows, duty)
    comparator = result["comparator"]
    start = {"avg_out": mean_out - comparator["drop_out"],
             "avg_outb": mean_outb - comparator["drop_outb"],
             "ref_lo": comparator["low"]["ratio"] * (mean_out + mean_outb),
             "ref_hi": comparator["high"]["ratio"] * (mean_out + mean_outb)}
    text, strobes, stop = chain_deck(context.vdd, frequency, setting, sel, start, f"{name}.txt")
    log, _ = run(context, name, text)
    same_offsets(drawn, offsets(log), f"{name}, chain and mapping decks")
    time, (out, flag, ref, selected, supply) = spice.read_table(
        context.workdir / f"{name}.txt", 5)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{name}: transient ended at {time[-1]:.3e} s, before {stop:.3e} s")
    reads = np.interp(strobes + 0.45 / frequency, time, flag)
    measured, _ = duty_and_mean(time, out, context.vdd,
                                CHAIN_LEAD + (SETTLE - 0.5) / (6 * frequency), 1 / frequency)
    window = (time > strobes[0]) & (time < strobes[-1])
    power = -float(np.trapezoid(supply[window], time[window]) /
                   (time[window][-1] - time[window][0])) * context.vdd
    difference = np.interp(strobes, time, ref - selected)
    return {"flag": settled_flag(reads, context.vdd), "duty": measured, "power": power,
            "drift": float(difference[-1] - difference[0]),
            "delay": flag_delay(time, flag, context.vdd, strobes[0])}


def chain_sweep(context, result, trips):
    """Flags just inside and just outside each computed trip at one seed, both frequencies.

    The seed's own output buffer and detector give the averages that the
    detector starts from.
    """
    sub = spice.seed_context(context, CHAIN_SEED)
    rows, log = mapping(sub, True, True)
    drawn = offsets(log)
    same_offsets(result["offsets"], offsets(log, ("xdet",)),
                 f"seed {CHAIN_SEED}, mapping and offset decks")
    jobs = []
    for frequency in FREQUENCIES:
        low, high = trips[frequency]
        for sel, level in ((0, low), (1, high)):
            outward = -1 if sel == 0 else 1
            for side, shift in (("in", -outward), ("out", outward)):
                duty = level + shift * CHAIN_MARGIN
                jobs.append((frequency, sel, side, duty, f"chain_{frequency / 1e6:.0f}_sel{sel}_{side}"))
    # One folder a run, as the runs go side by side
    with ThreadPoolExecutor(JOBS) as pool:
        runs = list(pool.map(lambda job: chain_run(sub.child(job[4]), result, rows, drawn,
                                                   job[0], job[1], job[3], job[4]), jobs))
    return list(zip(jobs, runs))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loading(context):
    """Nominal averages with the detector, and the duty shift that its load gives."""
    loaded, _ = mapping(context, False, True, "map_nominal")
    bare, _ = mapping(context, False, False, "map_bare")
    for frequency in FREQUENCIES:
        pairs = list(zip(loaded[frequency], bare[frequency]))
        duty = max(abs(with_load[0] - without[0]) for with_load, without in pairs)
        outb = max(abs(with_load[2] - without[2]) for with_load, without in pairs)
        print(f"duty_load_shift_{frequency / 1e6:.0f}_pct = {duty * 100:.4f}")
        print(f"outb_load_shift_{frequency / 1e6:.0f}_mv = {outb * 1e3:.3f}")
    return loaded


def duty_figures(context):
    """Every seed's trips, the whole-chain sweep and the detector's power."""
    rows = loading(context)
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda seed: seed_offsets(context, seed), SEEDS))
    trips = [trips_of(rows, result["comparator"]) for result in results]
    for seed, seed_trips in zip(SEEDS, trips):
        for frequency in FREQUENCIES:
            low, high = seed_trips[frequency]
            print(f"# seed {seed}, {frequency / 1e6:.0f} MHz")
            print(f"duty_trip_low_pct = {low * 100:.3f}")
            print(f"duty_trip_high_pct = {high * 100:.3f}")
    for which in ("low", "high"):
        volts = np.array([result["comparator"][which]["offset"] for result in results])
        print(f"offset_{which}_mean_mv = {volts.mean() * 1e3:.3f}")
        print(f"offset_{which}_sigma_mv = {volts.std(ddof=1) * 1e3:.3f}")

    index = SEEDS.index(CHAIN_SEED)
    chain = chain_sweep(context, results[index], trips[index])
    misses = 0
    for (frequency, sel, side, duty, name), run in chain:
        misses += run["flag"] != (side == "out")
        print(f"# {name}: clk_out {run['duty'] * 100:.3f}% for {duty * 100:.3f}%, "
              f"flag {int(run['flag'])}, drift {run['drift'] * 1e6:+.1f} uV")
    print(f"chain_misses = {misses}")
    delays = [run["delay"] for _, run in chain if run["delay"] is not None]
    if delays:
        print(f"flag_delay_ps = {max(delays) * 1e12:.1f}")
    power = max(run["power"] for (frequency, *_), run in chain if frequency == max(FREQUENCIES))
    print(f"detector_power_uw = {power * 1e6:.2f}")
    if misses:
        raise MonitorError(f"the whole chain missed {misses} of {len(chain)} shifted duties, "
                           f"so the trips are not shown on transistors")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("monitor", args.corner, args.wire_scale)
    duty_figures(context)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, MonitorError, measure.MeasureError) as error:
        sys.exit(f"monitor: {error}")
