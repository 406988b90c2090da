#!/usr/bin/env python3
# ==============================================================================
# model.py : loop parameters from block benches, bandwidth, cold start
# ==============================================================================
"""Loop parameters measured on transistors, run through the phase-domain model."""
import argparse
import ast
import operator
import re
import shlex
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import biaslag  # noqa: E402
import line  # noqa: E402
import transfer  # noqa: E402
from model import coldstart, loop, sampler  # noqa: E402
from model.params import BANDS, LoopParams  # noqa: E402
from phasemult import pumpseeds, spice  # noqa: E402
from phasemult import measure as waves  # noqa: E402

F_HIGH = 667e6
F_LOW = 400e6
# Two points between vlo and vhi hold K_dl at the window ends within about 5% of
# a seven-point sweep (band 2 at typical), where one point was 13% low at vhi.
MIDDLE_POINTS = 2

# Band search on simulated bands. Each band adds about 0.37 of band 0's delay
# at vhi (3.3 to 3.8 times band 0 at band 7 over the corners).
START_BAND = 2
BAND_STEP = 0.37

# PFD stand-in inputs: starved-stage edges behind a real source impedance. The
# overlap is the PFD's reset loop and does not depend on the period, so a short
# period keeps the transient short.
PFD_EDGE = 100e-12
PFD_START = 0.3e-9
PFD_PERIOD = 0.8e-9
PFD_STEPS = (5e-12, 2e-12)  # a run that stops on its step is tried once more at 2 ps

# Pump gain near lock. Each compare's charge moves the next one's by about 4%
# of the skew step between them, so every skew is run twice and the second
# compare, which follows its own skew as in a settled loop, is kept. At a 2 ps
# step a compare scattered by about 0.02 fC, a sixth of the charge at 2 ps.
GAIN_SKEWS_PS = (-2, 2, -1, 1, 0)
GAIN_REPEAT = 2
GAIN_HALF_PS = 2
GAIN_STEP = 1e-12


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

def line_delay(context, band, vctrl):
    """Tap 0 to tap 12 of the first edge, from the line bench's own deck."""
    return line.first_edge_point(context, band, vctrl)["line_ps"] * 1e-12


def periodic_share(context, band, vctrl, first_edge):
    """Settled periodic delay over the first-edge delay at one point.

    A band capacitor that is switched in rests at vdd, where between edges
    at speed its switch leaves it near vdd - Vt, so the first edge runs
    slow by a share that hardly moves with vctrl (4.15% at 0.30 V and 4.1%
    at 0.33 V in band 2 at typical). One periodic run at vhi scales the
    selected band's first-edge curve to the periodic line that the loop
    locks.
    """
    periodic = line.delay_point(context, band, vctrl)["line_ps"] * 1e-12
    return periodic / first_edge


def reads_short(delay, period):
    return sampler.reads_short(sampler.sampler_word(delay, period))


def bracket(fast, period):
    """Highest band known to read short and lowest known to read long, -1 and BANDS if none.

    fast maps band to line delay at vhi. A band that reads short above one
    that reads long is an error, because the line slows with every band.
    """
    short = [band for band, delay in fast.items() if reads_short(delay, period)]
    long = [band for band in fast if band not in short]
    low, high = max(short, default=-1), min(long, default=BANDS)
    if low > high:
        raise spice.SpiceError(f"band {low} reads short at vhi above band {high}, which reads long")
    return low, high


def next_probe(fast, period, low, high):
    """The band between low and high that the line delays so far predict as the last short one.

    The delay at vhi rises by nearly the same step each band, so two known
    bands give the step, one band takes BAND_STEP of its band-0 delay a band,
    and with none the search starts at START_BAND.
    """
    known = sorted(fast)
    if not known:
        guess = START_BAND
    elif len(known) == 1:
        band = known[0]
        floor = fast[band] / (1 + BAND_STEP * band)
        guess = (period / floor - 1) / BAND_STEP
    else:
        pair = [low, high] if low >= 0 and high < BANDS else sorted(
            known, key=lambda band: abs(fast[band] - period))[:2]
        first, second = sorted(pair)
        step = (fast[second] - fast[first]) / (second - first)
        guess = first + (period - fast[first]) / step if step > 0 else low + 1
    return int(np.clip(np.floor(guess), low + 1, high - 1))


def band_search(context, period, high, fast):
    """The band that the band search keeps at period, simulating bands at vhi as needed.

    fast maps band to first-edge delay at vhi and gains every band that is
    simulated. The line slows with every band, so a band that reads short
    next to one that reads long settles the search, and the probes home in
    on that pair rather than climbing from band 0.
    """
    for _ in range(BANDS):
        low, top = bracket(fast, period)
        if top == 0:
            raise spice.SpiceError("band 0 reads long at vhi: the reference is too fast "
                                   "for every band")
        if low == BANDS - 1 or low + 1 == top:
            return low
        band = next_probe(fast, period, low, top)
        fast[band] = line_delay(context, band, high)
    raise spice.SpiceError(f"band search at {1e-6 / period:.0f} MHz did not settle")


def fast_column(fast):
    """Delay at vhi of every band, the unsimulated bands on the line through their neighbours.

    Bands between two simulated bands are interpolated, and bands outside
    them follow the step of the nearest two, so the column keeps the order
    of the bands that the search read.
    """
    known = sorted(fast)
    if len(known) < 2:
        raise spice.SpiceError(f"{len(known)} band simulated at vhi, two needed")
    column = []
    for band in range(BANDS):
        if band in fast:
            column.append(fast[band])
            continue
        index = int(np.clip(np.searchsorted(known, band), 1, len(known) - 1))
        first, second = known[index - 1], known[index]
        step = (fast[second] - fast[first]) / (second - first)
        column.append(fast[first] + step * (band - first))
    column = np.array(column)
    if np.any(column <= 0) or np.any(np.diff(column) <= 0):
        raise spice.SpiceError(f"line delays at vhi do not rise with the band: {column}")
    return column


def fill_table(curve, selected, fast):
    """Delay table over the grid from the selected band's curve.

    Every band runs on the same stage current, so each curve is taken as the
    selected band's curve scaled to its own delay at vhi. The selected
    band's curve is kept as simulated.
    """
    curve = np.asarray(curve, dtype=float)
    table = np.outer(np.asarray(fast, dtype=float), curve / curve[-1])
    table[selected] = curve
    return table


# ------------------------------------------------------------------------------
# Pump and PFD
# ------------------------------------------------------------------------------

def pump_currents(context, levels):
    """Up and down currents at each level, from the bias block feeding the pump."""
    points = pumpseeds.pump_points(context.child("pump"), "pump", levels)
    return np.array([point.up for point in points]), np.array([point.down for point in points])


def pump_gain(context, vctrl, skews=GAIN_SKEWS_PS, half=GAIN_HALF_PS, repeat=GAIN_REPEAT):
    """Slope of net charge per compare against skew near its zero, in A, with the compares.

    The PFD, pump, bias and filter see tap-like edges at vctrl, as in the
    transfer bench. The slope is the least-squares line through the last
    compare of each skew within half ps of the zero, which is where the
    loop rests.
    """
    run = [skew for skew in skews for _ in range(repeat)]
    charges, _ = transfer.net_charges(context.child("gain"), "gain", vctrl, run,
                                      max_step=GAIN_STEP)
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)[repeat - 1::repeat]
    try:
        zero = transfer.zero_crossing(skews, charges)
    except transfer.TransferError as error:
        raise waves.MeasureError(f"pump gain: {error}") from error
    near = np.abs(skews - zero) <= half + 1e-9
    if np.count_nonzero(near) < 3 or not skews[near].min() < zero < skews[near].max():
        raise waves.MeasureError(f"pump gain: zero at {zero:+.2f} ps leaves too few compares "
                                 f"within {half} ps on either side")
    slope = np.polyfit(skews[near], charges[near], 1)[0] * 1e-3  # fC/ps to A
    if not slope > 0:
        raise waves.MeasureError(f"pump gain: net charge falls with skew near {zero:+.2f} ps")
    return {"gain": float(slope), "zero_ps": zero, "skews_ps": skews.tolist(),
            "charges_fc": charges.tolist()}


def overlap_deck(vctrl, vdd, max_step=PFD_STEPS[0]):
    """PFD with equal inputs into the pump, icp from the bias block.

    en is high from the start, so the first reference edge enables the PFD
    and the second gives the pulses that are measured.
    """
    high = f"{vdd:.4f}"
    period = PFD_PERIOD
    width = period / 2 - PFD_EDGE
    source = (f"pulse(0 {high} {PFD_START:.4e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} "
              f"{width:.5e} {period:.5e})")
    lines = ["* model bench, PFD overlap",
             f"Vdd     vdd     0 {high}",
             f"Ven     en      0 {high}",
             f"Vctrl   vctrl   0 {vctrl:.5f}",
             f"Vref    ref_src 0 {source}",
             f"Vfb     fb_src  0 {source}",
             "Rref    ref_src ref 500",
             "Rfb     fb_src  fb  500",
             "Vpfd_en en_src  0 0",
             "xen_drv 0 vdd en_src pfd_en INVx1_ASAP7_75t_R",
             "",
             "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
             "xpfd  ref fb pfd_en up upb dn dnb vdd 0 pfd",
             "xcp   up upb dn dnb icp vctrl vdd 0 cp",
             "",
             f".tran 1p {PFD_START + 1.75 * period:.5e} 0 {max_step:.3e}",
             ".options method=trap",
             ".control",
             "run",
             "wrdata pfd.txt v(up) v(dn)",
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def pfd_overlap(context, vctrl):
    """Overlap of the up and dn pulses of the second reference edge."""
    sub = context.child("pfd")
    tries = [("pfd" if attempt == 0 else f"pfd_retry{attempt}",
              overlap_deck(vctrl, context.vdd, max_step), spice.setting_text("trap", max_step))
             for attempt, max_step in enumerate(PFD_STEPS)]
    spice.run_tries(sub, tries, again=spice.stopped_on_step)
    time, (up, dn) = spice.read_table(sub.workdir / "pfd.txt", 2)
    return overlap_from(time, up, dn, context.vdd / 2, PFD_START + PFD_PERIOD, PFD_PERIOD)


def overlap_from(time, up, dn, level, start, period):
    """min(fall) - max(rise) of the first up and dn pulses that rise near start or later."""
    edges = {}
    for name, wave in (("up", up), ("dn", dn)):
        rise = waves.crossings(time, wave, level)
        fall = waves.crossings(time, wave, level, "fall")
        rise = rise[rise >= start - period / 4]
        if rise.size == 0:
            raise waves.MeasureError(f"no {name} pulse in the last cycle")
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise waves.MeasureError(f"{name} pulse does not end")
        edges[name] = (rise[0], fall[0])
    overlap = min(edges["up"][1], edges["dn"][1]) - max(edges["up"][0], edges["dn"][0])
    if not 0 < overlap < period / 2:
        raise waves.MeasureError(f"overlap of {overlap * 1e12:.1f} ps is not a PFD reset pulse")
    return float(overlap)


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, names):
    """A SPICE value or {expression} of numbers and parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    def number(match):
        scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
        return repr(float(match.group(1)) * scale)

    try:
        tree = ast.parse(NUMBER.sub(number, expression), mode="eval")
    except SyntaxError as error:
        raise ValueError(f"cannot read {text}") from error

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ValueError(f"unknown parameter {node.id} in {text}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(f"cannot evaluate {text}")

    return evaluate(tree)


def filter_capacitance(netlist, names):
    """Capacitance of the lf cell from its vctrl port to either supply."""
    match = re.search(r"^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("no lf subcircuit in the netlist")
    ports = match.group(1).split()
    if len(ports) < 3 or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"lf ports {ports} do not end in vdd vss")
    node = ports[0]
    total = 0.0
    for text in match.group(2).splitlines():
        fields = text.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        if {fields[1], fields[2]} in ({node, "vss"}, {node, "vdd"}):
            total += spice_value(fields[3], names)
    if total <= 0:
        raise ValueError(f"lf holds no capacitor on {node}")
    return total


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measure(context, freq_hz=F_HIGH, known=None, search_only=False, lag=False):
    """LoopParams at the context's corner for a reference at freq_hz.

    known maps (band, "vhi") to a line delay that the calling bench has
    already simulated in this run, so that it is not simulated twice. Bands
    at vhi are simulated only as far as the band search at freq_hz needs
    them, and at F_LOW too unless search_only, which serves a bench that
    locks at freq_hz alone. Every other band follows the simulated ones
    (fast_column) and takes the selected band's curve scaled to its own
    delay at vhi. The selected band's curve is scaled to the periodic line,
    and with lag the bias lag is measured at the lock point.
    """
    period = 1 / freq_hz
    low, high = line.window(context)
    fast = {band: delay for (band, end), delay in (known or {}).items() if end == "vhi"}

    spice.progress("blocks", f"band search at {freq_hz / 1e6:.0f} MHz, line at vhi")
    band = band_search(context, period, high, fast)
    if not search_only:
        band_search(context, 1 / F_LOW, high, fast)
    simulated = sorted(fast)
    column = fast_column(fast)

    levels = list(np.linspace(low, high, MIDDLE_POINTS + 2))
    levels[0], levels[-1] = low, high
    spice.progress("blocks", f"line curve of band {band} and one periodic run")
    curve = [line_delay(context, band, level) for level in levels[:-1]] + [fast[band]]
    share = periodic_share(context, band, high, fast[band])
    curve = [delay * share for delay in curve]

    grid = np.array(levels)
    table = fill_table(curve, band, column)
    measured = np.zeros(table.shape, dtype=bool)
    measured[simulated, -1] = True
    measured[band, :] = True

    interpolant = PchipInterpolator(grid, curve)
    if not curve[0] > period > curve[-1]:
        raise spice.SpiceError(f"band {band} does not reach {freq_hz / 1e6:.0f} MHz "
                               f"({curve[-1] * 1e9:.3f} to {curve[0] * 1e9:.3f} ns)")
    lock = brentq(lambda v: interpolant(v) - period, low, high, xtol=1e-6)

    bias_tau = 0.0
    if lag:
        spice.progress("blocks", f"bias lag at {lock:.4f} V")
        step = biaslag.STEP if lock - biaslag.STEP < low else -biaslag.STEP
        bias_tau = biaslag.bias_lag(context.child("biaslag"), lock, band, period, step)["tau"]

    spice.progress("blocks", "pump currents, PFD overlap and pump gain near lock")
    pump_levels = [low, lock, high]
    up, dn = pump_currents(context, pump_levels)
    overlap = pfd_overlap(context, lock)
    near = pump_gain(context, lock)
    c_lf = filter_capacitance(context.netlist.read_text(), context.values)

    return LoopParams(corner=context.corner, vlo=low, vhi=high, vctrl_grid=grid, delay=table,
                      i_up=float(up[1]), i_dn=float(dn[1]), overlap=overlap, c_lf=c_lf,
                      pump_vctrl=np.array(pump_levels), pump_up=up, pump_dn=dn,
                      measured=measured, wire_scale=context.values["wire_scale"],
                      bias_tau=bias_tau,
                      pump_gain_ratio=near["gain"] / (0.5 * float(up[1] + dn[1])))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_bandwidths(params, period=1 / F_HIGH):
    """Band, lock point and the bandwidths at vlo, vhi and the lock point, in Hz.

    At each window end the part is one that locks there, its whole delay
    curve scaled so that the line is one period long.
    """
    band, _ = coldstart.search_band(params, period)
    lock = loop.lock_vctrl(params, band, period)
    if lock is None:
        raise loop.LoopError(f"band {band} has no lock point at {1e-6 / period:.0f} MHz")
    return {"band": band, "lock": lock,
            "ends": [loop.locked_bandwidth(params, band, period, v)
                     for v in (params.vlo, params.vhi)],
            "at_lock": loop.bandwidth(params, band, period, lock)}


def figures(params):
    """Bandwidth at both window ends and the lock point, cold start at both ends of the range."""
    period = 1 / F_HIGH
    bandwidths = loop_bandwidths(params, period)
    band, lock = bandwidths["band"], bandwidths["lock"]
    i_up, i_dn = params.pump_currents(lock)
    return {"bw_mhz": [value / 1e6 for value in bandwidths["ends"]],
            "bw_lock_mhz": bandwidths["at_lock"] / 1e6,
            "cold_start_us": [coldstart.cold_start(params, 1 / f) * 1e6 for f in (F_LOW, F_HIGH)],
            "band": band,
            "vlock_v": lock,
            "kdl_ps_per_mv": params.line_gain(lock, band) * 1e9,
            "iup_ua": i_up * 1e6,
            "idn_ua": i_dn * 1e6,
            "pump_gain_ua": 0.5 * (i_up + i_dn) * params.pump_gain_ratio * 1e6,
            "pump_gain_ratio": params.pump_gain_ratio,
            "overlap_ps": params.overlap * 1e12,
            "clf_pf": params.c_lf * 1e12,
            "g": loop.gain(params, band, period, lock)}


def seed_bandwidths(context, params, band, period=1 / F_HIGH, jobs=1):
    """Bandwidth at vlo and vhi with the lowest and the highest seed pump current there.

    Each seed's mean pump current at a window end is taken over the nominal
    one of the same deck type at the same vctrl, and scales the loop gain of
    the part that locks there.
    """
    levels = [params.vlo, params.vhi]
    nominal, runs = pumpseeds.seed_points(context.child("pumpseeds"), levels, jobs=jobs)
    ratios = pumpseeds.mean_ratios(nominal, runs)
    rows = []
    for index, (end, vctrl) in enumerate(zip(("vlo", "vhi"), levels)):
        for which, (seed, ratio) in zip(("lowest", "highest"), pumpseeds.extremes(ratios, index)):
            rows.append({"end": end, "which": which, "seed": seed, "ratio": ratio,
                         "bw_mhz": loop.locked_bandwidth(params, band, period, vctrl,
                                                         ratio) / 1e6})
    return {"nominal": nominal, "seeds": runs, "ratios": ratios, "rows": rows}


def seed_report(seeds, out=sys.stderr):
    """Each seed's currents on out, then bw_seeds_mhz once for each end and extreme."""
    text = ", ".join(f"{end} up {point.up * 1e6:.3f} dn {point.down * 1e6:.3f} uA "
                     f"{point.mismatch_pct:+.2f}%"
                     for end, point in zip(("vlo", "vhi"), seeds["nominal"]))
    print(f"pump nominal: {text}", file=out)
    for seed, points in seeds["seeds"].items():
        text = ", ".join(f"{end} up {point.up * 1e6:.3f} dn {point.down * 1e6:.3f} uA "
                         f"{point.mismatch_pct:+.2f}% mean x{ratio:.4f}"
                         for end, point, ratio in zip(("vlo", "vhi"), points,
                                                      seeds["ratios"][seed]))
        print(f"pump seed {seed:2d}: {text}", file=out)
    for row in seeds["rows"]:
        print(f"pump seeds: {row['which']} mean current at {row['end']} is seed {row['seed']} "
              f"(x{row['ratio']:.4f}), bandwidth {row['bw_mhz']:.2f} MHz", file=out)
    for row in seeds["rows"]:
        print(f"bw_seeds_mhz = {row['bw_mhz']:.3f}")
    for index, end in enumerate(("vlo", "vhi")):
        ratios = [values[index] for values in seeds["ratios"].values()]
        print(f"pump_seed_min_{end}_pct = {(min(ratios) - 1) * 100:.3f}")
        print(f"pump_seed_max_{end}_pct = {(max(ratios) - 1) * 100:.3f}")


def report(params, result):
    """Print the figures, bw_mhz and cold_start_us once for each point."""
    for value in result["bw_mhz"]:
        print(f"bw_mhz = {value:.3f}")
    print(f"bw_lock_mhz = {result['bw_lock_mhz']:.3f}")
    for value in result["cold_start_us"]:
        print(f"cold_start_us = {value:.4f}")
    print(f"vlo_v = {params.vlo:.4f}")
    print(f"vhi_v = {params.vhi:.4f}")
    for name in ("band", "vlock_v", "kdl_ps_per_mv", "iup_ua", "idn_ua", "pump_gain_ua",
                 "pump_gain_ratio", "overlap_ps", "clf_pf", "g"):
        print(f"{name} = {result[name]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--save", type=Path, default=None, help="write the LoopParams JSON here")
    args = parser.parse_args(argv)

    try:
        context = spice.Context("model", args.corner, args.wire_scale)
        params = measure(context)
        result = figures(params)
        spice.progress("model", "pump currents over the seeds at vlo and vhi")
        seeds = seed_bandwidths(context, params, result["band"])
    except (spice.SpiceError, waves.MeasureError, ValueError, RuntimeError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    report(params, result)
    seed_report(seeds)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    low, high = result["bw_mhz"]
    print(f"The model locks 667 MHz in band {result['band']} at {result['vlock_v']:.4f} V, with a loop "
          f"bandwidth of {low:.1f} and {high:.1f} MHz at the band ends and a cold start of "
          f"{max(result['cold_start_us']):.2f} us at most.", file=sys.stderr)

    params.save(context.workdir / "params.json")
    if args.save:
        command = ["python3", "bench/model.py", "--corner", args.corner]
        if args.wire_scale is not None:
            command += ["--wire-scale", f"{args.wire_scale:g}"]
        params.generated_by = shlex.join(command + ["--save", str(args.save)])
        params.save(args.save)
    return 0


if __name__ == "__main__":
    sys.exit(main())
