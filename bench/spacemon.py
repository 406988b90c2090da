#!/usr/bin/env python3
# ==============================================================================
# spacemon.py : spacing monitor trip over mismatch seeds
# ==============================================================================
"""Trip of the spacing monitor at 400 and 667 MHz over the mismatch seeds.

The lock point of each frequency is the band that the band search keeps
and the vctrl at which a loaded line stage, driven by a tap ramp, takes
one twelfth of the period. vbn and vbp come from the bias block's DC point
there. Each seed then plays one long and one short check at the nominal
spacing, and its trips follow from the skew at the comparator and the
arbiter's own delays. The sweep of the pair select maps the trip of one
pair to every pair. One seed a corner is played again through the whole
chain with shifted edges just inside and outside its computed trips.
"""
import argparse
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from phasemult import decks, measure, spice  # noqa: E402

SEEDS = tuple(range(1, 21))
FREQS = (400e6, 667e6)
TRIP_LOW = 6e-12
TRIP_HIGH = 10e-12

# Offset setting a frequency, and the shares of the four settings
SETTING = {400e6: 0, 667e6: 3}
PAIRS = 12
CORE_PAIR = 0

# Phase sources, shaped like a tap buffer output into the 4 fF a phase carries
PHASE_EDGE = 20e-12
PHASE_OHMS = 100
PHASE_LOAD = 4e-15

# Bias lines. The bench holds vbn and vbp at the bias block's DC point through
# the diode's resistance and the line's own capacitance, so that a seed's
# bias offsets, which the loop would cancel by moving vctrl, stay out.
BIAS_OHMS = 2e3
BIAS_LOAD = 300e-15

# Timing of a check run
FIRST_FALL = 100e-12
FIRST_EDGE = 100e-12
SIGN_SWITCH = 0.4            # of a period after a fall
TAIL_STAGES = 3.0            # stage delays after the last rise
SLOT = 220e-12               # pair select sweep, one slot a pair
SLOT_RISE = 90e-12           # after the pair decode has settled
SLOT_FALL = 160e-12
MARGIN = 0.25e-12            # whole-chain shifts either side of a trip
SETTLE = 3                   # settling cycles before the whole-chain checks

# Lock point search
LOCK_TOLERANCE = 0.05e-12
LOCK_TRIES = 6
METHOD = ("trap", 2e-12)
FALLBACK = ("gear", 1e-12)
RUN_TIMEOUT = 1800


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edge_after(time, values, level, moment, within, edge="rise", what="edge"):
    """The first crossing of level after moment, which must come within the given time."""
    found = measure.crossings(time, values, level, edge)
    later = found[found > moment]
    if later.size == 0 or later[0] > moment + within:
        raise measure.MeasureError(f"no {what} {edge} within {within * 1e12:.0f} ps of "
                                   f"{moment * 1e9:.4f} ns")
    return float(later[0])


def settled(values):
    """Settled value of a sequence that closes in geometrically (Aitken).

    Three values that already agree within a femtosecond, or that do not
    close in monotonically, give the last one.
    """
    values = np.asarray(values, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"three finite values needed, not {values}")
    first, second = np.diff(values)
    if abs(second) < 1e-15 or first * second <= 0 or abs(second) >= abs(first):
        return float(values[-1])
    return float(values[-1] + second * second / (first - second))


def trips(skew_long, skew_short, winner_long, winner_short):
    """Long and short trips from the comparator skews at the nominal spacing.

    skew_long and skew_short are the arrival of the replica path less that
    of the direct path at the arbiter inputs, with the spacing exactly
    nominal, in the long and in the short check. winner_long is the delay
    of the direct path's NAND (it wins the long check at the nominal
    spacing) and winner_short that of the replica path's NAND. The arbiter
    lets the replica path win once its skew falls below the difference of
    the two delays. The long trip is the excess spacing that sets the flag,
    the short trip the shortfall, both positive for a working monitor.
    """
    values = np.array([skew_long, skew_short, winner_long, winner_short], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"skews and delays must be finite, not {values}")
    if not skew_long > 0 > skew_short:
        raise measure.MeasureError(f"the long check's skew {skew_long * 1e12:.3f} ps must be "
                                   f"positive and the short check's "
                                   f"{skew_short * 1e12:.3f} ps negative")
    offset = winner_long - winner_short
    return skew_long - offset, offset - skew_short


def pair_trips(long_trip, short_trip, early, late, core=CORE_PAIR):
    """Long and short trips of every pair from those of the core pair.

    early[j] is the delay from ph[j] to the replica path's driver and
    late[j] from ph[j] to the direct path's driver. Pair k takes ph[k]
    early and ph[k+1] late, so its replica path skew moves by the change of
    early[k] less late[k+1] against the core pair. A later replica path
    lengthens the long trip and shortens the short one.
    """
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.shape != (PAIRS,) or late.shape != (PAIRS,):
        raise measure.MeasureError(f"{PAIRS} early and late delays needed")
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise measure.MeasureError("a select delay is not finite")
    skew = early - np.roll(late, -1)
    moved = skew - skew[core]
    return long_trip + moved, short_trip - moved


def worst(values, low=TRIP_LOW, high=TRIP_HIGH):
    """The value nearest either limit, or furthest outside them, and its index."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite trips to judge")
    room = np.minimum(values - low, high - values)
    index = int(np.argmin(room))
    return float(values[index]), index


def chain_verdict(flags, expected):
    """Whole-chain flags against their expected values; the list of misses.

    flags and expected are sequences of 0 and 1, one a played edge.
    """
    flags = list(flags)
    expected = list(expected)
    if len(flags) != len(expected) or not flags:
        raise measure.MeasureError(f"{len(flags)} flags read for {len(expected)} edges")
    if any(flag not in (0, 1) for flag in flags):
        raise measure.MeasureError(f"flags must be 0 or 1, not {flags}")
    return [index for index, (flag, want) in enumerate(zip(flags, expected)) if flag != want]


def logic_level(value, vdd):
    """0 or 1 for a settled logic level, an error in between."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise measure.MeasureError(f"{value:.3f} V is not a settled logic level")


def secant(points, target):
    """Next vctrl from (vctrl, delay) points, through the reciprocal of the delay.

    The stage current, and so 1/delay, is close to a straight line in
    vctrl. The delay must fall as vctrl rises.
    """
    if len(points) < 2:
        raise ValueError("two points are needed for a secant")
    near = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v1, d1), (v2, d2) = near
    if v1 == v2 or not (d2 - d1) / (v2 - v1) < 0:
        raise ValueError(f"stage delay does not fall with vctrl: {near}")
    rate = (1 / d2 - 1 / d1) / (v2 - v1)
    return float(v1 + (1 / target - 1 / d1) / rate)


def search_band(delays, stage):
    """The band that the band search keeps from the stage delays at vhi.

    The search tries band 0 upward and keeps the band below the first one
    that reads long. Band 0 reading long is a calibration failure.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (decks.BANDS,) or not np.all(np.isfinite(delays)):
        raise measure.MeasureError(f"{decks.BANDS} band delays needed")
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("band delays do not rise with band")
    long = np.nonzero(delays > stage)[0]
    if long.size and long[0] == 0:
        raise measure.MeasureError("band 0 reads long at vhi")
    return int(long[0] - 1) if long.size else decks.BANDS - 1


def mean_over(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError("averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, values)))


def charge(time, current, start, stop):
    """Charge carried by a current over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError("charge window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def band_sources(band, vdd):
    return [f"Vband{k} band{k} 0 {((band >> k) & 1) * vdd:.4f}" for k in range(3)]


def bias_sources(bias):
    vbn, vbp = bias
    return ["* Bias lines at the bias block's DC point",
            f"Vbn_src vbn_src 0 {vbn:.6f}",
            f"Rbn     vbn_src vbn {BIAS_OHMS:g}",
            f"Cbn     vbn 0 {BIAS_LOAD:.3e}",
            f"Vbp_src vbp_src 0 {vbp:.6f}",
            f"Rbp     vbp_src vbp {BIAS_OHMS:g}",
            f"Cbp     vbp 0 {BIAS_LOAD:.3e}"]


def pwl_text(points, vdd):
    """A PWL source text from (time, level) pairs, level 0 or 1, edges PHASE_EDGE long."""
    out = []
    level = points[0][1]
    out.append((0.0, level))
    for moment, new in points[1:]:
        if new == level:
            continue
        out += [(moment - PHASE_EDGE / 2, level), (moment + PHASE_EDGE / 2, new)]
        level = new
    times = [moment for moment, _ in out]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("phase edges overlap")
    return "pwl(" + " ".join(f"{moment:.5e} {value * vdd:.4f}" for moment, value in out) + ")"


def phase_sources(waves, vdd):
    """Each phase from its PWL through PHASE_OHMS into PHASE_LOAD."""
    lines = ["* Phases"]
    for k in range(PAIRS):
        points = waves.get(k, [(0.0, 0)])
        lines += [f"Vph{k:<3} phs{k:<3} 0 {pwl_text(points, vdd)}",
                  f"Rph{k:<3} phs{k:<3} ph{k} {PHASE_OHMS}",
                  f"Cph{k:<3} ph{k:<4} 0 {PHASE_LOAD:.2e}"]
    return lines


def step_source(name, node, steps, vdd):
    """A logic input from (time, level) steps, 20 ps edges."""
    return f"V{name} {node} 0 {pwl_text(steps, vdd)}"


def monitor_instance():
    phases = " ".join(f"ph{k}" for k in range(PAIRS))
    return [f"xmon {phases} pair0 pair1 pair2 pair3 sign vbn vbp band0 band1 band2 off0 off1 "
            "flag vddm 0 spacemon",
            "Vddm vddm 0 {vdd}"]


def closing(stop, probes, table, mismatch):
    integration, step = METHOD
    lines = []
    if mismatch:
        lines.append(".param mismatch = 1")
    lines += [f".tran 1p {stop:.5e} 0 {step:.3e}",
              f".options method={integration} klu",
              ".save " + " ".join(probes),
              ".control", "run", f"wrdata {table} " + " ".join(probes),
              "echo spice_done", ".endc", ".end", ""]
    return lines


# ------------------------------------------------------------------------------
# Reference stage
# ------------------------------------------------------------------------------

def tap_loads(node):
    """What a line tap carries besides the next stage."""
    return [f"xtb_{node} {node} tph_{node} tphb_{node} vdd 0 tapbuf",
            f"Ctph_{node} tph_{node} 0 4f",
            f"xsb_{node} 0 vdd {node} tsb_{node} BUFx2_ASAP7_75t_R",
            f"xc0_{node} 0 vdd {node} tc0_{node} INVxp67_ASAP7_75t_R",
            f"xc1_{node} 0 vdd {node} tc1_{node} INVxp67_ASAP7_75t_R"]


def reference_chain(band, tag, drive):
    """Three line stages with tap loads behind a sharp drive. Stage 1 is the one timed."""
    bits = "band0 band1 band2" if band is None else f"rb{tag}0 rb{tag}1 rb{tag}2"
    lines = []
    previous = drive
    for k in range(3):
        node = f"t{tag}_{k}"
        lines.append(f"xst{tag}_{k} {previous} {node} vbn vbp {bits} vdd 0 vcdl_stage")
        lines += tap_loads(node)
        previous = node
    return lines


def chain_deck(bands, bias, vdd, period, title):
    """Reference chains, one a band, behind one phase-like drive."""
    # The slowest bands at vhi take up to a quarter of a period a stage, so the
    # run goes on for half a period after the timed edge.
    stop = FIRST_FALL + 2.0 * period + period / 12
    waves = [(0.0, 1), (FIRST_FALL, 0), (FIRST_FALL + period / 2, 1),
             (FIRST_FALL + period, 0), (FIRST_FALL + 1.5 * period, 1)]
    lines = [f"* {title}", "Vdd vdd 0 {vdd}", *bias_sources(bias),
             f"Vdrive drive_src 0 {pwl_text(waves, vdd)}",
             f"Rdrive drive_src drive {PHASE_OHMS}", f"Cdrive drive 0 {PHASE_LOAD:.2e}"]
    probes = []
    for band in bands:
        lines += [f"Vrb{band}{k} rb{band}{k} 0 {((band >> k) & 1) * vdd:.4f}" for k in range(3)]
        lines += reference_chain(band, band, "drive")
        probes += [f"v(t{band}_0)", f"v(t{band}_1)"]
    return "\n".join(lines + closing(stop, probes, "chain.txt", False)), probes


def chain_delays(context, name, bands, bias, period):
    """Settled delay of the timed stage of each band's chain, second rising edge."""
    body, probes = chain_deck(bands, bias, context.vdd, period, f"spacing monitor, {name}")
    spice.run(context, name, body, timeout=RUN_TIMEOUT)
    time, values = spice.read_table(context.workdir / "chain.txt", len(probes))
    half = context.vdd / 2
    rise = FIRST_FALL + 1.5 * period
    out = []
    for index, _ in enumerate(bands):
        first = edge_after(time, values[2 * index], half, rise, period / 2, what="tap 0")
        second = edge_after(time, values[2 * index + 1], half, first, period / 2, what="tap 1")
        out.append(second - first)
    return out


def bias_point(context, vctrl):
    body = decks.pump_deck(vctrl, f"spacing monitor, bias at {vctrl:.5f} V")
    text, _ = spice.run(context, f"bias_{int(round(vctrl * 1e5)):05d}", body)
    voltages = decks.node_voltages(text)
    if "vbn" not in voltages or "vbp" not in voltages:
        raise spice.SpiceError("the bias point lacks vbn or vbp")
    return voltages["vbn"], voltages["vbp"]


def lock_in_band(sub, band, period, window, fast):
    """vctrl and bias in one band at which the timed stage takes one twelfth of the period."""
    low, high = window
    stage = period / 12
    points = [(high, fast[band])]
    vctrl = high - 0.3 * (high - low)
    for _ in range(LOCK_TRIES):
        bias = bias_point(sub, vctrl)
        delay = chain_delays(sub, f"lock_b{band}_{int(round(vctrl * 1e5)):05d}", [band], bias,
                             period)[0]
        points.append((vctrl, delay))
        if abs(delay - stage) <= LOCK_TOLERANCE:
            return {"band": band, "vctrl": vctrl, "bias": bias, "stage": delay,
                    "window": window, "fast": fast}
        vctrl = float(np.clip(secant(points, stage), low, high))
    raise spice.SpiceError(f"no lock in band {band} within {LOCK_TOLERANCE * 1e12:.2f} ps at "
                           f"{1 / period / 1e6:.0f} MHz: {points}")


def lock_point(context, freq):
    """The band that the band search keeps, and its lock vctrl and bias."""
    period = 1 / freq
    sub = context.child(f"lock_{freq / 1e6:.0f}")
    sub.workdir.mkdir(parents=True, exist_ok=True)
    _, figures = spice.run(sub, "window", decks.WINDOW)
    window = (figures["window_lo"], figures["window_hi"])
    fast = chain_delays(sub, "bands", list(range(decks.BANDS)), bias_point(sub, window[1]),
                        period)
    return lock_in_band(sub, search_band(fast, period / 12), period, window, fast)


def lockable(fast, slow, stage, kept):
    """Bands other than the kept one whose range from vhi to vlo holds the stage delay."""
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if fast.shape != slow.shape or np.any(slow <= fast):
        raise measure.MeasureError("each band must be slower at vlo than at vhi")
    return [band for band in range(fast.size)
            if band != kept and fast[band] <= stage <= slow[band]]


def other_locks(context, freq, lock):
    """Lock points of every other band in which the loop could hold freq."""
    period = 1 / freq
    sub = context.child(f"lock_{freq / 1e6:.0f}")
    slow = chain_delays(sub, "bands_vlo", list(range(decks.BANDS)),
                        bias_point(sub, lock["window"][0]), period)
    return [lock_in_band(sub, band, period, lock["window"], lock["fast"])
            for band in lockable(lock["fast"], slow, period / 12, lock["band"])]


# ------------------------------------------------------------------------------
# Check runs
# ------------------------------------------------------------------------------

def check_plan(period, shifts, signs, pair=CORE_PAIR):
    """Phase waves, sign steps and measured rises of a check run.

    Both phases of the pair start low and run one cycle before the first
    measured rise, because a band load behind its NMOS switch rests at vdd
    at the DC point and near vdd - Vt in the running line, and the first
    edge after the DC point runs about 4% slow. shifts[i] moves ph[pair+1]
    of measured rise i.
    """
    stage = period / 12
    rises = [FIRST_EDGE + (i + 1) * period for i in range(len(shifts))]
    early = [(0.0, 0), (FIRST_EDGE, 1)]
    late = [(0.0, 0), (FIRST_EDGE + stage, 1)]
    for i, rise in enumerate(rises):
        fall = rise - period / 2
        early += [(fall, 0), (rise, 1)]
        late += [(fall + stage, 0), (rise + stage + shifts[i], 1)]
    end = rises[-1] + TAIL_STAGES * stage
    early.append((end, 0))
    late.append((end + stage, 0))
    sign = [(0.0, signs[0])]
    for i in range(1, len(signs)):
        sign.append((rises[i] - period / 2 + SIGN_SWITCH * period, signs[i]))
    waves = {pair: early, (pair + 1) % PAIRS: late}
    return waves, sign, rises, rises[-1] + (TAIL_STAGES + 3) * stage


def sweep_plan(start):
    """Phase pulses and pair steps that time the select of every pair in turn."""
    waves = {}
    pair = [(0.0, CORE_PAIR)]
    for k in range(PAIRS):
        slot = start + k * SLOT
        pair.append((slot, k))
        for j in (k, (k + 1) % PAIRS):
            waves.setdefault(j, []).append((slot + SLOT_RISE, 1))
            waves[j].append((slot + SLOT_FALL, 0))
    return waves, pair, start + PAIRS * SLOT


def pair_sources(steps, vdd):
    lines = []
    for bit in range(4):
        levels = [(moment, (code >> bit) & 1) for moment, code in steps]
        lines.append(step_source(f"pair{bit}", f"pair{bit}", levels, vdd))
    return lines


def check_deck(lock, vdd, period, setting, title, shifts, signs, mismatch, sweep, pair=CORE_PAIR):
    waves, sign, rises, stop = check_plan(period, shifts, signs, pair)
    pair_steps = [(0.0, pair)]
    sweep_start = None
    if sweep:
        sweep_start = stop + 100e-12
        extra, pair_steps, stop = sweep_plan(sweep_start)
        pair_steps[0] = (0.0, pair)
        for j, points in extra.items():
            waves.setdefault(j, [(0.0, 0)])
            if waves[j][-1][1] != 0:
                raise ValueError("a phase is still high when the sweep starts")
            waves[j] = waves[j] + points
        stop += 50e-12
    lines = [f"* {title}", "Vdd vdd 0 {vdd}", *bias_sources(lock["bias"]),
             *band_sources(lock["band"], vdd),
             f"Voff0 off0 0 {(setting & 1) * vdd:.4f}",
             f"Voff1 off1 0 {((setting >> 1) & 1) * vdd:.4f}",
             step_source("sign", "sign", sign, vdd),
             *pair_sources(pair_steps, vdd),
             *phase_sources(waves, vdd),
             *monitor_instance()]
    probes = [f"v(ph{pair})", f"v(ph{(pair + 1) % PAIRS})", "v(xmon.ha)", "v(xmon.hb)",
              "v(xmon.qa)", "v(xmon.qb)", "v(flag)", "i(Vddm)",
              f"i(Vph{pair})"]
    if sweep:
        probes += ["v(xmon.xa)", "v(xmon.xb)", *(f"v(ph{k})" for k in range(PAIRS))]
        probes += [f"i(Vph{k})" for k in range(PAIRS)]
        probes = list(dict.fromkeys(probes))
    body = "\n".join(lines + closing(stop, probes, "check.txt", mismatch))
    return body, probes, rises, sweep_start


def read_check(context, name, probes):
    time, values = spice.read_table(context.workdir / "check.txt", len(probes))
    return time, dict(zip(probes, values))


def check_figures(time, waves, rises, signs, shifts, period, vdd, pair=CORE_PAIR):
    """Skews, winners' delays and flags of each measured rise of a check run."""
    half = vdd / 2
    stage = period / 12
    early = waves[f"v(ph{pair})"]
    late = waves[f"v(ph{(pair + 1) % PAIRS})"]
    out = []
    for rise, sign, shift in zip(rises, signs, shifts):
        start_a = edge_after(time, early, half, rise - stage, 2 * stage, what="ph early")
        start_b = edge_after(time, late, half, start_a, 2 * stage + abs(shift), what="ph late")
        arrive_a = edge_after(time, waves["v(xmon.ha)"], half, start_a, 4 * stage, what="ha")
        arrive_b = edge_after(time, waves["v(xmon.hb)"], half, start_b, 4 * stage, what="hb")
        winner = "v(xmon.qb)" if sign == 0 else "v(xmon.qa)"
        arrival = arrive_b if sign == 0 else arrive_a
        settle = max(arrive_a, arrive_b)
        fall = measure.crossings(time, waves[winner], half, "fall")
        fall = fall[(fall > min(arrive_a, arrive_b) - 5e-12) & (fall < settle + stage)]
        delay = float(fall[0] - arrival) if fall.size else float("nan")
        read = settle + TAIL_STAGES * stage - 20e-12
        flag = logic_level(float(np.interp(read, time, waves["v(flag)"])), vdd)
        # skew that the same paths give at exactly the nominal spacing
        skew = (arrive_a - start_a) - (arrive_b - start_b) - stage
        out.append({"skew": arrive_a - arrive_b, "skew_nominal": skew, "delay": delay,
                    "flag": flag, "spacing": start_b - start_a})
    return out


def sweep_delays(time, waves, start, vdd):
    """Early and late select delays of every phase from the sweep."""
    half = vdd / 2
    early = np.empty(PAIRS)
    late = np.empty(PAIRS)
    loads = np.empty(PAIRS)
    for k in range(PAIRS):
        slot = start + k * SLOT
        a = edge_after(time, waves[f"v(ph{k})"], half, slot, SLOT, what=f"ph{k}")
        b = edge_after(time, waves[f"v(ph{(k + 1) % PAIRS})"], half, slot, SLOT,
                       what=f"ph{(k + 1) % PAIRS}")
        early[k] = edge_after(time, waves["v(xmon.xa)"], half, a, SLOT, what="xa") - a
        late[(k + 1) % PAIRS] = edge_after(time, waves["v(xmon.xb)"], half, b, SLOT,
                                           what="xb") - b
        # source current into the phase over its rising edge (ngspice's sign: out of +)
        loads[k] = -charge(time, waves[f"i(Vph{k})"], slot + SLOT_RISE - 30e-12,
                           slot + SLOT_RISE + 50e-12) / vdd
    return early, late, loads


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def play(context, name, lock, freq, setting, shifts, signs, mismatch, sweep, pair=CORE_PAIR,
         start=None):
    """One check run and its figures, with the DC solution that it started from.

    start holds the nominal run's DC solution. It is given as .nodeset only
    to the tries after a failed operating point, and the run still ends at
    its own operating point.
    """
    period = 1 / freq
    body, probes, rises, sweep_start = check_deck(
        lock, context.vdd, period, setting, f"spacing monitor, {name}", shifts, signs,
        mismatch, sweep, pair)
    # A few DC points of the arbiter and flag register diverge under KLU and
    # are found by source stepping on the default solver. At ss one seed's
    # failed on both and is tried again from the nominal solution. At ff a run
    # at 400 MHz stopped on its step at vbn late in the run, so gear at a
    # shorter step comes last.
    tries = spice.klu_then_default(name, body, METHOD[0], METHOD[1])
    plain = tries[-1][1]
    if start:
        guided = plain.replace("\n.tran ", "\n" + "\n".join(start_lines(start)) + "\n.tran ", 1)
        tries.append((f"{name}_retry2", guided, spice.setting_text(*METHOD) + " from the nominal "
                      "solution"))
        plain = guided
    gear = plain.replace(f"method={METHOD[0]}", f"method={FALLBACK[0]}").replace(
        f" 0 {METHOD[1]:.3e}\n", f" 0 {FALLBACK[1]:.3e}\n")
    if gear == plain:
        raise spice.SpiceError(f"{name}: the fallback setting did not reach the deck")
    tries.append((f"{name}_retry{len(tries)}", gear, spice.setting_text(*FALLBACK)))
    used = spice.run_tries(context, tries,
                           again=lambda error: (spice.stopped_at_dc(error)
                                                or spice.stopped_on_step(error)),
                           timeout=RUN_TIMEOUT)
    time, waves = read_check(context, name, probes)
    figures = check_figures(time, waves, rises, signs, shifts, period, context.vdd, pair)
    result = {"edges": figures, "time": time, "waves": waves, "rises": rises}
    if not mismatch:
        log = (context.workdir / f"{used}.log").read_text()
        result["solution"] = decks.start_nodes(decks.initial_solution(log))
    if sweep:
        result["early"], result["late"], result["loads"] = sweep_delays(
            time, waves, sweep_start, context.vdd)
    return result


def start_lines(start):
    """.nodeset lines for the monitor's own nets of a DC solution."""
    return [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(start.items())
            if node.startswith("xmon.")]


def seed_trips(played, creep=(0.0, 0.0)):
    """Long and short trips of the core pair from a played long and short check.

    creep holds what the nominal run's first long and short checks lie
    short of its settled ones, and is added to the skews.
    """
    long_edge, short_edge = played["edges"][:2]
    return trips(long_edge["skew_nominal"] + creep[0], short_edge["skew_nominal"] + creep[1],
                 long_edge["delay"], short_edge["delay"])


def nominal_creep(played):
    """Settled skews of a nominal run of three long and short checks in turn, and the creep.

    The creep is the settled skew less that of the first check of each sign.
    """
    edges = played["edges"]
    if len(edges) != 6:
        raise measure.MeasureError(f"{len(edges)} checks played, six needed")
    skews = np.array([edge["skew_nominal"] for edge in edges])
    long_settled = settled(skews[0::2])
    short_settled = settled(skews[1::2])
    return (long_settled, short_settled), (long_settled - skews[0], short_settled - skews[1])


def seed_run(context, seed, locks, creep, starts=None):
    sub = spice.seed_context(context, seed)
    out = {}
    for freq in FREQS:
        sweep = freq == FREQS[-1]
        played = play(sub, f"seed_{freq / 1e6:.0f}", locks[freq], freq, SETTING[freq],
                      (0.0, 0.0), (0, 1), True, sweep,
                      start=(starts or {}).get(freq))
        long_trip, short_trip = seed_trips(played, creep[freq])
        out[freq] = {"long": long_trip, "short": short_trip, "played": played}
    early, late = out[FREQS[-1]]["played"]["early"], out[FREQS[-1]]["played"]["late"]
    for freq in FREQS:
        long_all, short_all = pair_trips(out[freq]["long"], out[freq]["short"], early, late)
        out[freq]["pairs"] = np.stack([long_all, short_all])
    spice.progress("spacemon", f"seed {seed} done")
    return out


def whole_chain(context, seed, lock, freq, setting, pairs, start=None):
    """Shifted edges just inside and outside the computed trips of the worst pair of a seed.

    Three settling cycles go first, so the played checks lie within a few
    hundredths of a picosecond of the settled line.
    """
    long_all, short_all = pairs
    _, index = worst(np.concatenate([long_all, short_all]))
    pair = index % PAIRS
    long_trip, short_trip = long_all[pair], short_all[pair]
    shifts = (long_trip - MARGIN, long_trip + MARGIN, -(short_trip - MARGIN),
              -(short_trip + MARGIN))
    signs = (0, 0, 1, 1)
    expected = (0, 1, 0, 1)
    sub = spice.seed_context(context, seed).child(f"chain_{freq / 1e6:.0f}")
    played = play(sub, "chain", lock, freq, setting, (0.0,) * SETTLE + shifts,
                  (0,) * SETTLE + signs, True, False, pair, start=start)
    flags = [edge["flag"] for edge in played["edges"][SETTLE:]]
    return {"pair": pair, "shifts": shifts, "flags": flags,
            "misses": chain_verdict(flags, expected)}


def nominal_run(context, lock, freq):
    sub = context.child(f"nominal_{freq / 1e6:.0f}")
    played = play(sub, "nominal", lock, freq, SETTING[freq], (0.0,) * 6, (0, 1) * 3, False,
                  freq == FREQS[-1])
    skews, creep = nominal_creep(played)
    return {"played": played, "settled": skews, "creep": creep}


def spacing_figures(context, seeds=SEEDS, jobs=2, chain_seed=1, every_band=False):
    """Trips of every seed at both frequencies, with the nominal checks and the chain sweep.

    With every_band, the nominal checks are also run in each other band in
    which the loop could hold the frequency.
    """
    locks = {freq: lock_point(context, freq) for freq in FREQS}
    spice.progress("spacemon", "lock points found")
    bands = {}
    if every_band:
        for freq in FREQS:
            for other in other_locks(context, freq, locks[freq]):
                sub = context.child(f"band{other['band']}")
                bands[(freq, other["band"])] = nominal_run(sub, other, freq)
        spice.progress("spacemon", f"other bands: {sorted(bands)}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        nominal = dict(zip(FREQS, pool.map(lambda freq: nominal_run(context, locks[freq], freq),
                                           FREQS)))
    spice.progress("spacemon", "nominal checks done")
    creep = {freq: nominal[freq]["creep"] for freq in FREQS}
    starts = {freq: nominal[freq]["played"]["solution"] for freq in FREQS}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(seeds, pool.map(
            lambda seed: seed_run(context, seed, locks, creep, starts), seeds)))

    chain = {}
    if chain_seed in results:
        freq = FREQS[-1]
        chain[freq] = whole_chain(context, chain_seed, locks[freq], freq, SETTING[freq],
                                  results[chain_seed][freq]["pairs"], starts[freq])
    return {"locks": locks, "nominal": nominal, "seeds": results, "chain": chain, "bands": bands}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(figures, vdd):
    lines = []
    for freq in FREQS:
        lock = figures["locks"][freq]
        lines.append(f"lock_{freq / 1e6:.0f}_band = {lock['band']}")
        lines.append(f"lock_{freq / 1e6:.0f}_vctrl_v = {lock['vctrl']:.5f}")
        lines.append(f"lock_{freq / 1e6:.0f}_stage_ps = {lock['stage'] * 1e12:.3f}")
        entry = figures["nominal"][freq]
        played = entry["played"]
        settled_trips = trips(entry["settled"][0], entry["settled"][1], played["edges"][4]["delay"],
                              played["edges"][5]["delay"])
        tag = f"nominal_{freq / 1e6:.0f}_off{SETTING[freq]}"
        lines.append(f"{tag}_long_ps = {settled_trips[0] * 1e12:.3f}")
        lines.append(f"{tag}_short_ps = {settled_trips[1] * 1e12:.3f}")
        lines.append(f"{tag}_creep_long_ps = {entry['creep'][0] * 1e12:.3f}")
        lines.append(f"{tag}_creep_short_ps = {entry['creep'][1] * 1e12:.3f}")
    for (freq, band), entry in sorted(figures.get("bands", {}).items()):
        edges = entry["played"]["edges"]
        other = trips(entry["settled"][0], entry["settled"][1], edges[4]["delay"],
                      edges[5]["delay"])
        tag = f"nominal_{freq / 1e6:.0f}_band{band}"
        lines.append(f"{tag}_long_ps = {other[0] * 1e12:.3f}")
        lines.append(f"{tag}_short_ps = {other[1] * 1e12:.3f}")
    played = figures["nominal"][FREQS[-1]]["played"]
    period = 1 / FREQS[-1]
    start = played["rises"][0] - 0.1 * period
    supply = -mean_over(played["time"], played["waves"]["i(Vddm)"], start, start + period)
    lines.append(f"monitor_power_uw = {supply * vdd * 1e6:.2f}")
    lines.append(f"monitor_static_uw = {-played['waves']['i(Vddm)'][0] * vdd * 1e6:.2f}")
    skews = played["early"] - np.roll(played["late"], -1)
    lines.append(f"nominal_pair_skew_spread_ps = {(skews.max() - skews.min()) * 1e12:.3f}")
    lines.append(f"phase_load_ff_min = {played['loads'].min() * 1e15 - PHASE_LOAD * 1e15:.3f}")
    lines.append(f"phase_load_ff_max = {played['loads'].max() * 1e15 - PHASE_LOAD * 1e15:.3f}")
    for freq in FREQS:
        values = []
        for seed, result in sorted(figures["seeds"].items()):
            value, index = worst(result[freq]["pairs"])
            values.append(value)
            lines.append(f"spacing_trip_ps = {value * 1e12:.3f}")
            print(f"seed {seed} at {freq / 1e6:.0f} MHz: worst {value * 1e12:.3f} ps, "
                  f"pair {index % PAIRS} {'long' if index < PAIRS else 'short'}, core pair long "
                  f"{result[freq]['long'] * 1e12:.3f} / short {result[freq]['short'] * 1e12:.3f} ps",
                  file=sys.stderr)
        if values:
            lines.append(f"trip_{freq / 1e6:.0f}_min_ps = {min(values) * 1e12:.3f}")
            lines.append(f"trip_{freq / 1e6:.0f}_max_ps = {max(values) * 1e12:.3f}")
    for freq, chain in figures["chain"].items():
        lines.append(f"chain_{freq / 1e6:.0f}_pair = {chain['pair']}")
        lines.append(f"chain_{freq / 1e6:.0f}_misses = {len(chain['misses'])}")
        print(f"whole chain at {freq / 1e6:.0f} MHz, pair {chain['pair']}: shifts "
              f"{[round(s * 1e12, 3) for s in chain['shifts']]} ps, flags {chain['flags']}",
              file=sys.stderr)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first n seeds")
    parser.add_argument("--every-band", action="store_true",
                        help="nominal checks in every band that could hold each frequency")
    args = parser.parse_args(argv)
    try:
        context = spice.Context("spacemon", args.corner, args.wire_scale)
        figures = spacing_figures(context, SEEDS[:args.seeds], args.jobs,
                                  every_band=args.every_band)
        with open(context.workdir / "figures.pkl", "wb") as handle:
            pickle.dump(figures, handle)
        lines = report(figures, context.vdd)
    except (spice.SpiceError, measure.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"spacing monitor failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    failed = any(chain["misses"] for chain in figures["chain"].values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
