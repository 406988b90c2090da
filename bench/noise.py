#!/usr/bin/env python3
# ==============================================================================
# noise.py : random jitter from device noise and kick sensitivities
# ==============================================================================
"""Random jitter of the 4 GHz output, an estimate from .noise and simulated sensitivities.

ngspice devices are silent in transient, so no run here yields jitter by
itself. One transient of the loaded line at the corner's lock point takes
small charge kicks into a stage's nodes and gives each node's impulse
sensitivity. .noise at the bias points of those nodes, of the bias block,
of the pump and of the output path gives the noise currents, and the
sampled loop of the phase-domain model shapes each source.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

# The model package comes ahead of bench/model.py, which is loaded by path.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "bench"))
import line  # noqa: E402
import lockpoint  # noqa: E402
from model import loop as model_loop  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402

F_LOCK        = 667e6
MULTIPLY      = 6
RISING_TAPS   = (1, 3, 5, 7, 9, 11)    # clk_out rises on the odd phases
STAGES        = 12
OFFSET_LOW    = 1e6
OFFSET_HIGH   = 100e6
OFFSET_POINTS = 201
ALIAS_POINTS  = 11

# Kick transient
KICKED        = (2, 5, 8, 11)          # three stages apart, so their windows never meet
SPAN          = 3                      # taps from the stage input to the tap that is timed
KICK_CHARGE   = 1e-15
KICK_WIDTH    = 4e-12
KICK_EDGES    = 8
RUN_IN        = 3                      # edges before the first kick
REPEATED_EDGE = 3                      # kick edge given again at twice the charge, near the peaks
REF_START     = 200e-12
REF_EDGE      = 30e-12
RX_GUESS      = 20e-12                 # receiver delay, only to place the kicks
MAX_STEP      = 5e-12
RETRY_STEP    = 3e-12
LINEARITY     = 0.1                    # largest change of h when a kick doubles
WINDOW_END    = 0.15                   # largest |h| at either end of a window, of the peak

# Kick times after the stage's input edge. A kick on a resting tap still
# moves its edge from 50 ps before the input edge, so out starts earlier.
KICK_TAUS = {"mid": np.linspace(-60e-12, 220e-12, 12),
             "out": np.linspace(-80e-12, 260e-12, 12)}

# .noise sweep
NOISE_START   = 1e5
NOISE_STOP    = 1e11
NOISE_POINTS  = 8                      # a decade
AC_PROBE      = 1e9                    # node capacitance from the admittance here


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def isf_transform(tau, h, frequencies):
    """Fourier transform of the piecewise-linear h(tau), exact segment by segment."""
    tau = np.asarray(tau, dtype=float)
    h = np.asarray(h, dtype=float)
    if tau.ndim != 1 or tau.shape != h.shape or tau.size < 2:
        raise NoiseError("sensitivity must be two equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(tau)) or not np.all(np.isfinite(h)):
        raise NoiseError("sensitivity holds a non-finite value")
    if np.any(np.diff(tau) <= 0):
        raise NoiseError("sensitivity times must increase")
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))[:, None]
    start, stop = tau[None, :-1], tau[None, 1:]
    first, last = h[None, :-1], h[None, 1:]
    slope = (last - first) / (stop - start)
    small = np.abs(omega) * (stop - start) < 1e-6
    safe = np.where(small, 1.0, omega)
    head, tail = np.exp(-1j * safe * start), np.exp(-1j * safe * stop)
    exact = 1j * (last * tail - first * head) / safe + slope * (tail - head) / safe ** 2
    flat = (first + last) / 2 * (stop - start) * np.exp(-1j * omega * (start + stop) / 2)
    return np.sum(np.where(small, flat, exact), axis=1)


def one_sided(frequency, spectrum):
    """Checked (frequency, A^2/Hz) arrays of a .noise output."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise NoiseError("noise spectrum must be two equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise NoiseError("noise spectrum holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("noise frequencies must be positive and increase")
    if np.any(spectrum <= 0):
        raise NoiseError("noise spectrum holds a value that is not positive")
    return frequency, spectrum


def interpolate_psd(frequency, spectrum, at):
    """One-sided PSD at frequencies inside the sweep, log-log interpolated."""
    frequency, spectrum = one_sided(frequency, spectrum)
    at = np.abs(np.asarray(at, dtype=float))
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"noise needed from {at.min():.3g} to {at.max():.3g} Hz, swept "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum)))


def sampled_psd(offsets, rate, tau, h, frequency, spectrum):
    """Two-sided PSD (s^2/Hz, or C^2/Hz for a charge window) of a sequence sampled at rate.

    Each sample is the integral of h(tau) times the node's noise current
    over one event, and events come rate times a second. The noise is
    taken as stationary at its one-sided spectrum, so the sequence holds
    |H(f + k rate)|^2 S(f + k rate) / 2 summed over every alias that the
    sweep covers. The term k = 0 is the slow part that the integral of h
    passes, and the other terms give the white part, which tends to
    rate^-1 times the integral of h^2 times S / 2 for white noise.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    frequency, spectrum = one_sided(frequency, spectrum)
    top = int(np.floor((frequency[-1] - offsets.max()) / rate))
    if top < 1:
        raise NoiseError(f"noise sweep ends below the event rate of {rate:.3g} Hz")
    if np.any(offsets < frequency[0]):
        raise NoiseError(f"noise sweep starts above {offsets.min():.3g} Hz")

    def terms(at):
        return np.abs(isf_transform(tau, h, at)) ** 2 * interpolate_psd(frequency, spectrum, at) / 2

    # The aliases move little across the offsets, so they are summed on a
    # coarse grid and interpolated.
    coarse = offsets if offsets.size <= ALIAS_POINTS else np.geomspace(
        offsets.min(), offsets.max(), ALIAS_POINTS)
    aliases = np.concatenate([-np.arange(top, 0, -1), np.arange(1, top + 1)])
    shifted = (coarse[None, :] + rate * aliases[:, None]).ravel()
    folded = terms(shifted).reshape(aliases.size, coarse.size).sum(axis=0)
    if coarse is not offsets:
        folded = np.exp(np.interp(np.log(offsets), np.log(coarse), np.log(folded)))
    return terms(offsets) + folded


def window(width, height=1.0, points=41):
    """A rectangular h of height over [0, width], as sample points."""
    if not width > 0:
        raise NoiseError("window width must be positive")
    tau = np.linspace(0.0, width, points)
    h = np.full(points, float(height))
    # Tiny ramps keep the linear interpolation a rectangle within 0.1%.
    edge = width * 1e-3
    return np.concatenate([[-edge], tau, [width + edge]]), np.concatenate([[0.0], h, [0.0]])


def rms_jitter(offsets, two_sided, low=OFFSET_LOW, high=OFFSET_HIGH):
    """rms of the one-sided timing PSD 2 S(f) integrated from low to high."""
    offsets = np.asarray(offsets, dtype=float)
    two_sided = np.asarray(two_sided, dtype=float)
    if offsets.shape != two_sided.shape or offsets.ndim != 1 or offsets.size < 2:
        raise NoiseError("offsets and PSD must be equal 1-D arrays")
    if not np.all(np.isfinite(two_sided)) or np.any(two_sided < 0):
        raise NoiseError("timing PSD holds a negative or non-finite value")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise NoiseError("offsets do not span the integration band")
    inside = (offsets >= low * (1 - 1e-9)) & (offsets <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(2 * two_sided[inside], offsets[inside])))


def phase_noise_dbc(offsets, two_sided, carrier):
    """L(f) of the carrier, 10 log10((2 pi f_c)^2 S_x(f)) with S_x two-sided."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(two_sided, dtype=float))


# ------------------------------------------------------------------------------
# Loop and output
# ------------------------------------------------------------------------------

def loop_transfer(offsets, g, period):
    """Closed loop g / (z - (1 - g)) of the sampled loop at z = exp(j 2 pi f T).

    The lag of the stage bias behind vctrl is left out, as in the model's
    bandwidth.
    """
    if not 0 < g < 1:
        raise NoiseError(f"loop gain {g:.4g} a cycle is outside (0, 1)")
    z = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) * period)
    return g / (z - (1 - g))


def edge_phases(offsets, period, taps=RISING_TAPS):
    """exp(-j 2 pi f t) for the output edges of one period, taken at tap k T / 12."""
    times = np.asarray(taps, dtype=float) * period / STAGES
    return np.exp(-2j * np.pi * np.outer(np.asarray(offsets, dtype=float), times))


def stage_weights(offsets, g, period, taps=RISING_TAPS):
    """Weight of each stage's delay noise (stage 0 first) in the mean output edge.

    Tap k of a cycle sits behind the receiver, stage 0 and stages 1 to k,
    and the loop moves it by k/12 of the line correction c. c follows the
    PFD error of tap 12 against the next tap-0 edge, so c = -H (line + (1 - z)
    ref) with ref the receiver and stage 0. Returns an [offset, stage]
    array A, and stage j adds |A / 6|^2 times its own PSD to the output.
    """
    transfer = loop_transfer(offsets, g, period)[:, None]
    z = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) * period)[:, None]
    phases = edge_phases(offsets, period, taps)
    share = np.asarray(taps, dtype=float)[None, :] / STAGES
    weights = [np.sum(phases * (1 + share * transfer * (z - 1)), axis=1)]
    for stage in range(1, STAGES + 1):
        behind = (np.asarray(taps)[None, :] >= stage).astype(float)
        weights.append(np.sum(phases * (behind - share * transfer), axis=1))
    return np.stack(weights, axis=1)


def line_share(offsets, period, taps=RISING_TAPS):
    """Sum over the output edges of exp(-j 2 pi f t) k / 12, for a change of the whole line."""
    phases = edge_phases(offsets, period, taps)
    return np.sum(phases * np.asarray(taps, dtype=float)[None, :] / STAGES, axis=1)


def output_psd_line(offsets, g, period, stage_psd, reference_psd):
    """Output timing PSD of the receiver and stage 0 together, and of stages 1 to 12.

    reference_psd is the delay PSD of the receiver and stage 0 together,
    stage_psd that of each of stages 1 to 12, all independent.
    """
    weights = np.abs(stage_weights(offsets, g, period)) ** 2 / MULTIPLY ** 2
    return weights[:, 0] * reference_psd, np.sum(weights[:, 1:], axis=1) * stage_psd


def output_psd_bias(offsets, g, period, line_psd):
    """Bias noise moves every stage at once, so the loop high-passes it at every tap."""
    share = np.abs(line_share(offsets, period)) ** 2 / MULTIPLY ** 2
    return share * np.abs(1 - loop_transfer(offsets, g, period)) ** 2 * line_psd


def output_psd_pump(offsets, g, period, charge_psd, pump_current):
    """Pump charge noise, referred to time through I_cp and low-passed by the loop."""
    share = np.abs(line_share(offsets, period)) ** 2 / MULTIPLY ** 2
    return share * np.abs(loop_transfer(offsets, g, period)) ** 2 * charge_psd / pump_current ** 2


# ------------------------------------------------------------------------------
# Kick transient
# ------------------------------------------------------------------------------

def kick_plan(taus=KICK_TAUS, charge=KICK_CHARGE, edges=KICK_EDGES, first=RUN_IN,
              repeat=REPEATED_EDGE):
    """Kicks as (edge, stage, node, tau, charge), node 'mid' or 'out'.

    Each kick edge leaves one stage of KICKED free, in turn, and kicks the
    other three, mid and out alternately, so that each node takes every
    tau once. The kick edge repeat is given again on the edge after the
    last, at twice the charge.
    """
    groups = len(KICKED)
    for node in ("mid", "out"):
        if len(taus[node]) * 2 != edges * (groups - 1):
            raise NoiseError(f"{len(taus[node])} kick times on {node} do not fill {edges} edges")
    count = {"mid": 0, "out": 0}
    plan = []
    for edge in range(edges):
        for index, stage in enumerate(KICKED):
            if index == edge % groups:
                continue
            node = "mid" if (count["mid"] + count["out"]) % 2 == 0 else "out"
            plan.append((first + edge, stage, node, float(taus[node][count[node]]), charge))
            count[node] += 1
    plan += [(first + edges, stage, node, tau, 2 * value)
             for edge, stage, node, tau, value in plan if edge == first + repeat]
    return plan


def node_name(stage, node):
    return f"xline.xstage{stage}.mid" if node == "mid" else f"tap{stage}"


def kick_time(edge, stage, tau, period, stage_delay):
    """Planned kick centre, tau after the predicted edge at the stage input."""
    reference = REF_START + REF_EDGE / 2 + edge * period
    return reference + RX_GUESS + stage * stage_delay + tau


def kick_sources(plan, period, stage_delay):
    """One PWL current source a kicked node, triangles of KICK_WIDTH."""
    by_node = {}
    for edge, stage, node, tau, charge in plan:
        centre = kick_time(edge, stage, tau, period, stage_delay)
        by_node.setdefault(node_name(stage, node), []).append((centre, charge))
    lines = []
    for index, (name, kicks) in enumerate(sorted(by_node.items())):
        points = [(0.0, 0.0)]
        for centre, charge in sorted(kicks):
            peak = 2 * charge / KICK_WIDTH
            points += [(centre - KICK_WIDTH / 2, 0.0), (centre, peak),
                       (centre + KICK_WIDTH / 2, 0.0)]
        text = " ".join(f"{t:.6e} {i:.5e}" for t, i in points)
        lines.append(f"Ikick{index} 0 {name} pwl({text})")
    return lines


def kick_deck(band, vctrl, vdd, period, stage_delay, plan, title, start=None, klu=False,
              max_step=MAX_STEP):
    """The loaded line at vctrl, a periodic reference and the kicks of plan."""
    edges = max(edge for edge, *_ in plan) + 2
    stop = REF_START + (edges - 1) * period + RX_GUESS + (decks.TAPS + 2.5) * stage_delay
    probes = ["v(ref_buf)"] + [f"v(tap{k})" for k in range(decks.TAPS)]
    lines = decks.line_controls(band, vctrl, vdd, title)
    lines += ["",
              "* Reference through its source impedance, pad and wire",
              f"Vref  ref_src 0 pulse(0 {vdd:.4f} {REF_START:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
              f"{period / 2 - REF_EDGE:.5e} {period:.5e})",
              "Rref  ref_src ref_in 50",
              "Cref  ref_in  0 200f",
              "xrx   ref_in ref_buf vdd 0 rx",
              "",
              *decks.loaded_line(),
              "",
              "* Charge kicks",
              *kick_sources(plan, period, stage_delay)]
    if start:
        lines += decks.nodesets(start, decks.FIRST_EDGE_SOURCES)
    lines += ["", *decks.transient(stop, max_step, "method=trap" + (" klu" if klu else ""),
                                   "kick.txt", probes)]
    return "\n".join(lines)


def tap_edges(crossings, count):
    """[edge, tap] rising-edge times, the k-th crossing of each tap taken as edge k.

    Every tap rests low at the operating point, so counting pairs the edges.
    """
    if len(crossings) != decks.TAPS:
        raise NoiseError(f"{len(crossings)} taps read, {decks.TAPS} expected")
    table = np.empty((count, decks.TAPS))
    for tap, times in enumerate(crossings):
        times = np.asarray(times, dtype=float)
        if times.size < count:
            raise NoiseError(f"tap {tap} has {times.size} rising edges, {count} needed")
        table[:, tap] = times[:count]
    if np.any(np.diff(table, axis=1) <= 0):
        raise NoiseError("a tap edge comes before the edge of the tap ahead of it")
    return table


def sensitivities(table, plan, period, stage_delay, reference_edges):
    """h of each kick: shift of its stage's three-tap delay over the charge, s/C.

    The shift is taken against the same three taps in the kick-free
    reference edges, and tau against the kicked edge's own input edge. The
    line is still settling when the kicks start (at slow, by about 0.4 ps
    a three-tap group on the first kick edge), so each edge's free group
    gives the drift of that edge, as a share of its delay, which every
    group of the edge takes. Returns one dict a kick.
    """
    reference_edges = list(reference_edges)
    if not reference_edges:
        raise NoiseError("no kick-free reference edge")
    table = np.asarray(table, dtype=float)

    def group(stage, edges):
        first, last = stage - 1, stage - 1 + SPAN
        if not (0 <= first and last < table.shape[1] and max(edges) < table.shape[0]):
            raise NoiseError(f"stage {stage} of edge {max(edges)} lies outside the record")
        return table[edges, last] - table[edges, first]

    settled = {stage: float(np.mean(group(stage, reference_edges))) for stage in KICKED}
    kicked = {}
    for edge, stage, *_ in plan:
        if edge in reference_edges:
            raise NoiseError(f"edge {edge} is both kicked and a reference")
        kicked.setdefault(edge, set()).add(stage)
    drift = {}
    for edge, stages in kicked.items():
        free = [stage for stage in KICKED if stage not in stages]
        if not free:
            raise NoiseError(f"edge {edge} has no kick-free stage to give its drift")
        drift[edge] = np.mean([group(stage, [edge])[0] / settled[stage] - 1 for stage in free])

    out = []
    for edge, stage, node, tau, charge in plan:
        delay = group(stage, [edge])[0]
        reference = settled[stage] * (1 + drift[edge])
        centre = kick_time(edge, stage, tau, period, stage_delay)
        out.append({"node": node, "stage": stage, "edge": edge, "planned": tau,
                    "tau": centre - table[edge, stage - 1], "h": (delay - reference) / charge,
                    "charge": charge, "drift": drift[edge] * settled[stage]})
    return out


def isf_curves(kicks, linearity_tolerance=LINEARITY, edge_share=WINDOW_END):
    """Sorted (tau, h) of mid and out from the single kicks, and the worst linearity error.

    A kick at twice the charge must give h within the tolerance of the same
    kick at single charge. A falling mid must be delayed by charge put in
    (h > 0) and a rising tap advanced (h < 0), and h must have fallen off
    at both ends of the window.
    """
    if not kicks:
        raise NoiseError("no kicks")
    base = min(kick["charge"] for kick in kicks)
    curves, doubled = {}, []
    for kick in kicks:
        if not np.isfinite(kick["h"]) or not np.isfinite(kick["tau"]):
            raise NoiseError(f"non-finite sensitivity on {kick['node']} of stage {kick['stage']}")
        if np.isclose(kick["charge"], base, rtol=1e-6, atol=0):
            curves.setdefault(kick["node"], []).append(kick)
        elif np.isclose(kick["charge"], 2 * base, rtol=1e-6, atol=0):
            doubled.append(kick)
        else:
            raise NoiseError(f"kick of {kick['charge']:.3g} C is neither the base charge "
                             "nor twice it")
    if set(curves) != {"mid", "out"}:
        raise NoiseError(f"kicks found on {sorted(curves)}, mid and out needed")

    # Linearity, on kicks that reach a fifth of the peak. Earlier kicks of
    # the doubled edge move its input edge twice as far, so the single twin
    # is carried to the doubled kick's tau along the slope of its curve.
    worst, checked = 0.0, 0
    for kick in doubled:
        single = sorted((item["tau"], item["h"]) for item in curves[kick["node"]])
        taus, values = [item[0] for item in single], [item[1] for item in single]
        twins = [item for item in curves[kick["node"]]
                 if item["stage"] == kick["stage"] and item["planned"] == kick["planned"]]
        if len(twins) != 1:
            raise NoiseError(f"doubled kick on {kick['node']} of stage {kick['stage']} has no "
                             "single twin")
        twin = twins[0]
        step = 2e-12
        slope = (np.interp(twin["tau"] + step, taus, values)
                 - np.interp(twin["tau"] - step, taus, values)) / (2 * step)
        expected = twin["h"] + slope * (kick["tau"] - twin["tau"])
        if abs(expected) < 0.2 * max(abs(value) for value in values):
            continue
        worst = max(worst, abs(kick["h"] / expected - 1))
        checked += 1
    if checked == 0:
        raise NoiseError("no doubled kick large enough to check linearity")
    if worst > linearity_tolerance:
        raise NoiseError(f"doubling a kick moves h by {worst * 100:.1f}%, not linear")

    out = {}
    for node, sign in (("mid", 1), ("out", -1)):
        points = sorted(curves[node], key=lambda item: item["tau"])
        tau = np.array([item["tau"] for item in points])
        h = np.array([item["h"] for item in points])
        if np.any(np.diff(tau) <= 0):
            raise NoiseError(f"two kicks on {node} at the same time")
        if sign * np.trapezoid(h, tau) <= 0:
            raise NoiseError(f"sensitivity of {node} has the wrong sign")
        peak = np.max(np.abs(h))
        if max(abs(h[0]), abs(h[-1])) > edge_share * peak:
            raise NoiseError(f"sensitivity of {node} has not fallen off at the window ends "
                             f"({h[0] / peak:.2f} and {h[-1] / peak:.2f} of the peak)")
        out[node] = (tau, h)
    return out, worst


# ------------------------------------------------------------------------------
# .noise decks
# ------------------------------------------------------------------------------

def noise_lines(analyses, ac_sources=(), quiet=()):
    """Control lines for noise runs and for node capacitances at AC_PROBE.

    analyses holds (output, input source, table) runs. Each run sets the
    AC magnitude of its input to 1 and of every other source in quiet to
    0, so that its input-referred noise has the gain from its own input
    alone. The AC run then drives the held nodes of ac_sources alone.
    """
    lines = []
    sweep = f"dec {NOISE_POINTS} {NOISE_START:.3e} {NOISE_STOP:.3e}"

    def drive(active):
        return [f"alter @{name.lower()}[acmag] = {1 if name in active else 0}" for name in quiet]

    for index, (output, source, table) in enumerate(analyses):
        lines += [*drive([source]),
                  f"noise {output} {source} {sweep}",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata {table} onoise_spectrum inoise_spectrum"]
    if ac_sources:
        lines += [*drive([f"V{name}" for name in ac_sources]),
                  f"ac lin 1 {AC_PROBE:.3e} {AC_PROBE:.3e}"]
        for name in ac_sources:
            lines += [f"let cap_{name} = -imag(i(V{name})) / (2 * pi * {AC_PROBE:.3e})",
                      f"print cap_{name}"]
    return lines


def held(name, node, vdd):
    """A node held at vdd/2, its current sensed as a voltage for .noise."""
    return [f"V{name} {node} 0 {vdd / 2:.4f} ac 1",
            f"H{name} sense_{name} 0 V{name} 1"]


def stage_bias_deck(band, vctrl, vdd, title):
    """The bias block driving the line, and two stages held at their switching nodes.

    The held stages take vbn and vbp through noiseless copies, so that each
    held node sees its own stage's devices alone. Stage a has mid held
    while its input is high, as when a rising edge pulls mid down, and
    stage b has its output held with mid low, as when the tap rises.
    """
    bits = [(band >> k) & 1 for k in range(3)]
    taps = " ".join(f"load{k}" for k in range(decks.TAPS))
    lines = [f"* {title}",
             f"Vdd   vdd   0 {vdd:.4f}",
             f"Ven   en    0 {vdd:.4f}",
             f"Vctrl vctrl 0 {vctrl:.6f} ac 1",
             f"Vhigh high  0 {vdd:.4f}"]
    lines += [f"Vband{k} band{k} 0 {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    lines += ["",
              "* Bias and the line it drives, reference low",
              "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
              f"xline 0 {taps} vbn vbp band0 band1 band2 vdd 0 vcdl",
              "",
              "* Held stages",
              "Ebn   copy_vbn 0 vbn 0 1",
              "Ebp   copy_vbp 0 vbp 0 1",
              "xa    high out_a copy_vbn copy_vbp band0 band1 band2 vdd 0 vcdl_stage",
              "xb    high out_b copy_vbn copy_vbp band0 band1 band2 vdd 0 vcdl_stage",
              "xla   out_a load_a copy_vbn copy_vbp band0 band1 band2 vdd 0 vcdl_stage",
              "xlb   out_b load_b copy_vbn copy_vbp band0 band1 band2 vdd 0 vcdl_stage",
              *held("mid", "xa.mid", vdd),
              *held("out", "out_b", vdd),
              "",
              ".control",
              "op",
              "let i_mid = abs(i(Vmid))",
              "let i_out = abs(i(Vout))",
              "let op_vbn = v(vbn)",
              "let op_vbp = v(vbp)",
              "print i_mid i_out op_vbn op_vbp",
              *noise_lines([("v(sense_mid)", "Vmid", "noise_mid.txt"),
                            ("v(sense_out)", "Vout", "noise_out.txt"),
                            ("v(vbn)", "Vctrl", "noise_vbn.txt"),
                            ("v(vbp)", "Vctrl", "noise_vbp.txt")], ("mid", "out"),
                           ("Vctrl", "Vmid", "Vout")),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def pump_deck(vctrl, vdd, title):
    """Bias and pump with up and dn both on, vctrl held and its current sensed.

    This is the state of the overlap of every cycle, the only time the pump
    reaches the loop capacitor.
    """
    high = f"{vdd:.4f}"
    return "\n".join([f"* {title}",
                      f"Vdd     vdd    0 {high}",
                      f"Ven     en     0 {high}",
                      f"Vctrl   vctrl  0 {vctrl:.6f} ac 1",
                      "Hpump   sense_pump 0 Vctrl 1",
                      "Vup_in  up_in  0 0",
                      f"Vupb_in upb_in 0 {high}",
                      "Vdn_in  dn_in  0 0",
                      f"Vdnb_in dnb_in 0 {high}",
                      "",
                      *decks.driven_pump(),
                      "",
                      ".control",
                      "op",
                      "let i_pump_net = i(Vctrl)",
                      "print i_pump_net",
                      *noise_lines([("v(sense_pump)", "Vctrl", "noise_pump.txt")]),
                      "echo spice_done",
                      ".endc",
                      ".end", ""])


# Output path nodes on the way to a rising clk_out, as (name, held node)
EDGE_NODES = (("rx_inb", "xrxa.ref_inb"), ("rx_buf", "ref_buf_b"),
              ("tap_mid", "xtba.mid"), ("tap_ph", "ph_b"),
              ("comb_x", "x"),
              ("out_s1", "xoa.s1"), ("out_s2", "xob.s2"), ("out_clk", "clk_out_c"))


def edge_deck(vdd, title):
    """Receiver, tap buffer, combiner cell and output buffer, each node held in turn.

    Each held node belongs to its own instance, whose input sits at the
    rail that the edge ends on, so that the device pulling the node is on
    as in the edge. The loads are those of the top level: the receiver
    drives stage 0, ph drives 4 fF and two combiner gates, x carries the
    six cells and the output buffer, and clk_out carries 50 fF.
    """
    high = f"{vdd:.4f}"
    lines = [f"* {title}",
             f"Vdd   vdd   0 {high}",
             f"Vhigh high  0 {high}",
             "Vlow  low   0 0",
             "Vvb   vb    0 0.35",
             "",
             "* Receiver, input high",
             "xrxa  high ref_buf_a vdd 0 rx",
             "xrxb  high ref_buf_b vdd 0 rx",
             "xsta  ref_buf_a st_a vb vb low low low vdd 0 vcdl_stage",
             "xstb  ref_buf_b st_b vb vb low low low vdd 0 vcdl_stage",
             "",
             "* Tap buffer, tap high",
             "xtba  high ph_a phb_a vdd 0 tapbuf",
             "xtbb  high ph_b phb_b vdd 0 tapbuf",
             "Cph_a ph_a 0 4f",
             "Cph_b ph_b 0 4f",
             "xcla  high ph_a ph_a low low vdd xl_a vdd 0 comb_cell",
             "xclb  high ph_b ph_b low low vdd xl_b vdd 0 comb_cell",
             "",
             "* Combiner, cell 0 pulling x down, the other windows closed",
             "xc0   high high high high low high x vdd 0 comb_cell",
             *[f"xc{i}   high low low high low high x vdd 0 comb_cell" for i in range(1, 6)],
             "Cw_x  x 0 {cw}",
             "xox   x clk_out_x clk_outb_x vdd 0 outbuf",
             "Cox   clk_out_x 0 50f",
             "Coxb  clk_outb_x 0 2f",
             "",
             "* Output buffer, x low",
             "xoa   low clk_out_a clk_outb_a vdd 0 outbuf",
             "xob   low clk_out_b clk_outb_b vdd 0 outbuf",
             "xoc   low clk_out_c clk_outb_c vdd 0 outbuf"]
    lines += [f"Co{name} clk_out_{name} 0 50f\nCo{name}b clk_outb_{name} 0 2f" for name in "abc"]
    for name, node in EDGE_NODES:
        lines += held(name, node, vdd)
    lines += ["",
              ".control",
              "op",
              *[f"let i_{name} = abs(i(V{name}))" for name, _ in EDGE_NODES],
              "print " + " ".join(f"i_{name}" for name, _ in EDGE_NODES),
              *noise_lines([(f"v(sense_{name})", f"V{name}", f"noise_{name}.txt")
                            for name, _ in EDGE_NODES], [name for name, _ in EDGE_NODES],
                           [f"V{name}" for name, _ in EDGE_NODES]),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_noise(path):
    """(frequency, onoise^2, inoise^2) of a wrdata noise table, one-sided per Hz."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise NoiseError(f"{path}: expected four columns of a noise sweep")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise NoiseError(f"{path}: the two columns of frequency differ")
    frequency, onoise, inoise = data[:, 0], data[:, 1], data[:, 3]
    one_sided(frequency, onoise ** 2)
    one_sided(frequency, inoise ** 2)
    if abs(np.log10(frequency[0] / NOISE_START)) > 0.01 or \
            abs(np.log10(frequency[-1] / NOISE_STOP)) > 0.01:
        raise NoiseError(f"{path}: the sweep does not run from {NOISE_START:g} to "
                         f"{NOISE_STOP:g} Hz")
    return frequency, onoise ** 2, inoise ** 2


def figure(figures, name):
    value = figures.get(name)
    if value is None or not np.isfinite(value):
        raise NoiseError(f"{name} was not printed")
    return value


def edge_isf(current, capacitance, vdd, scale=1.0):
    """Sensitivity of a node that ramps at a constant current: 1/I from the rail to vdd/2.

    scale multiplies h, to carry a ratio measured on the line's own nodes.
    """
    if not current > 0 or not capacitance > 0:
        raise NoiseError(f"edge node at {current:.3g} A and {capacitance:.3g} F")
    return window(capacitance * vdd / 2 / current, scale / current)


def edge_model_ratios(isf, noise, vdd):
    """Integral of the kicked h of mid and out over that of the edge model of the node."""
    out = {}
    for node in ("mid", "out"):
        tau, h = isf[node]
        model_tau, model_h = edge_isf(noise[node]["current"], noise[node]["capacitance"], vdd)
        out[node] = float(abs(np.trapezoid(h, tau)) / np.trapezoid(model_h, model_tau))
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def operating_point(context, args):
    if args.band is not None or args.vctrl is not None:
        if args.band is None or args.vctrl is None:
            raise NoiseError("--band and --vctrl go together")
        if args.slope is None or args.line is None:
            raise NoiseError("--band and --vctrl need --slope and --line")
        low, high = line.window(context)
        return {"band": args.band, "vctrl": args.vctrl, "vlo": low, "vhi": high,
                "period": 1 / F_LOCK, "line_s": args.line, "slope_s_per_v": args.slope}
    return lockpoint.lock_point(context, freq_hz=F_LOCK)


def run_kicks(context, point):
    band, vctrl, period = point["band"], point["vctrl"], point["period"]
    stage_delay = point["line_s"] / STAGES
    plan = kick_plan()
    sub = context.child("kick")
    title = f"noise bench, kicks at band {band}, vctrl {vctrl:.4f} V"
    with line._starts_lock:
        start = line.nearest_start(line._starts.get(line.start_key(context), {}), band, vctrl)

    # A stored start runs under KLU, and a failed run is tried from zero on
    # the default solver, then on a shorter step.
    tries = []
    if start is not None:
        tries.append((kick_deck(band, vctrl, context.vdd, period, stage_delay, plan, title,
                                start=start, klu=True),
                      spice.setting_text("trap", MAX_STEP, True) + " from a stored start"))
    for step in (MAX_STEP, RETRY_STEP):
        tries.append((kick_deck(band, vctrl, context.vdd, period, stage_delay, plan, title,
                                max_step=step), spice.setting_text("trap", step)))
    spice.run_tries(sub, [("kick" if index == 0 else f"kick_retry{index}", body, setting)
                          for index, (body, setting) in enumerate(tries)])
    time, waves = spice.read_table(sub.workdir / "kick.txt", decks.TAPS + 1)
    count = max(edge for edge, *_ in plan) + 2
    half = context.vdd / 2
    table = tap_edges([measure.crossings(time, wave, half) for wave in waves[1:]], count)
    kicks = sensitivities(table, plan, period, stage_delay, [count - 1])
    isf, worst = isf_curves(kicks)
    return isf, worst, kicks


def run_noise(context, point):
    band, vctrl = point["band"], point["vctrl"]
    vdd = context.vdd
    results = {}

    sub = context.child("stage")
    _, figures = spice.run(sub, "stage", stage_bias_deck(
        band, vctrl, vdd, f"noise bench, stage and bias, band {band}, vctrl {vctrl:.4f} V"))
    for name in ("mid", "out"):
        frequency, current, _ = read_noise(sub.workdir / f"noise_{name}.txt")
        results[name] = {"frequency": frequency, "psd": current,
                         "current": figure(figures, f"i_{name}"),
                         "capacitance": figure(figures, f"cap_{name}")}
    for name in ("vbn", "vbp"):
        frequency, output, referred = read_noise(sub.workdir / f"noise_{name}.txt")
        gain = np.sqrt(output[0] / referred[0])
        results[name] = {"frequency": frequency, "psd": output, "gain": gain}

    sub = context.child("pump_noise")
    _, figures = spice.run(sub, "pump", pump_deck(
        vctrl, vdd, f"noise bench, pump in the overlap, vctrl {vctrl:.4f} V"))
    frequency, current, _ = read_noise(sub.workdir / "noise_pump.txt")
    results["pump"] = {"frequency": frequency, "psd": current,
                       "net": figure(figures, "i_pump_net")}

    sub = context.child("edges")
    _, figures = spice.run(sub, "edges", edge_deck(vdd, "noise bench, output path edges"))
    for name, _ in EDGE_NODES:
        frequency, current, _ = read_noise(sub.workdir / f"noise_{name}.txt")
        results[name] = {"frequency": frequency, "psd": current,
                         "current": figure(figures, f"i_{name}"),
                         "capacitance": figure(figures, f"cap_{name}")}
    return results


def loop_figures(context, point):
    """I_cp, C_lf, the PFD overlap and the loop gain a cycle at the lock point."""
    model_bench = lockpoint.model_bench
    up, dn = model_bench.pump_currents(context, [point["vctrl"]])
    current = 0.5 * (float(up[0]) + float(dn[0]))
    c_lf = model_bench.filter_capacitance(context.netlist.read_text(), context.values)
    overlap = model_bench.pfd_overlap(context, point["vctrl"])
    gain = -point["slope_s_per_v"] * current / c_lf
    return {"i_cp": current, "c_lf": c_lf, "overlap": overlap, "g": gain}


def estimate(point, isf, noise, loop_values, vdd, offsets):
    """Output timing PSD of every source, two-sided in s^2/Hz, at offsets."""
    period = point["period"]
    rate = 1 / period
    g = loop_values["g"]
    psd = {}

    # Line: every stage alike and independent, mid and out uncorrelated.
    # Each node's noise is taken at its held bias point over the whole of
    # its sensitive window, and the reference source as noiseless.
    stage = sum(sampled_psd(offsets, rate, *isf[node], noise[node]["frequency"],
                            noise[node]["psd"]) for node in ("mid", "out"))

    # Receiver and output path: the edge model, scaled up by the larger
    # shortfall that the kicks show for it on the line's nodes.
    scale = max(1.0, *edge_model_ratios(isf, noise, vdd).values())

    def edges(name, events):
        return sampled_psd(offsets, events, *edge_isf(noise[name]["current"],
                                                      noise[name]["capacitance"], vdd, scale),
                           noise[name]["frequency"], noise[name]["psd"])

    receiver = edges("rx_inb", rate) + edges("rx_buf", rate)
    stage_zero, stages = output_psd_line(offsets, g, period, stage, stage)
    psd["line"] = stage_zero + stages
    psd["receiver"] = output_psd_line(offsets, g, period, stage, receiver)[0]

    # Bias: the worse of vbn and vbp, each referred to vctrl by its DC gain.
    # Both move the delay the same way, so a mix of the two can be no worse.
    # A rising edge takes the bias averaged over its transit of the line.
    frequency = noise["vbn"]["frequency"]
    referred = np.maximum(noise["vbn"]["psd"] / noise["vbn"]["gain"] ** 2,
                          noise["vbp"]["psd"] / noise["vbp"]["gain"] ** 2)
    slope = abs(point["slope_s_per_v"])
    bias = sampled_psd(offsets, rate, *window(point["line_s"], slope / point["line_s"]),
                       frequency, referred)
    psd["bias"] = output_psd_bias(offsets, g, period, bias)

    # Pump: it reaches vctrl only while up and dn overlap, so its noise at
    # the both-on state is integrated over the overlap once a cycle.
    charge = sampled_psd(offsets, rate, *window(loop_values["overlap"]),
                         noise["pump"]["frequency"], noise["pump"]["psd"])
    psd["pump"] = output_psd_pump(offsets, g, period, charge, loop_values["i_cp"])

    # Output path: six tap buffers and six combiner cells take one rising
    # edge each a period, the output buffer takes all six.
    once = sum(edges(name, rate) for name in ("tap_mid", "tap_ph", "comb_x"))
    every = sum(edges(name, MULTIPLY * rate) for name in ("out_s1", "out_s2", "out_clk"))
    psd["output"] = once / MULTIPLY + every
    return psd


def plot(path, offsets, psd, jitter, carrier, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(figsize=(7, 4.5))
    total = sum(psd.values())
    for name, values in psd.items():
        axes.semilogx(offsets, phase_noise_dbc(offsets, values, carrier),
                      label=f"{name} ({jitter[name] * 1e12:.2f} ps)")
    axes.semilogx(offsets, phase_noise_dbc(offsets, total, carrier), "k", linewidth=2,
                  label=f"total ({jitter['total'] * 1e12:.2f} ps)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) of {carrier / 1e9:.2f} GHz (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="rms jitter, 1 to 100 MHz", title_fontsize=8)
    figure_.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=120)
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--plot", type=Path, default=None, help="write the phase noise plot here")
    parser.add_argument("--band", type=int, default=None,
                        help="development only: band in place of the lock point")
    parser.add_argument("--vctrl", type=float, default=None,
                        help="development only: vctrl in place of the lock point")
    parser.add_argument("--slope", type=float, default=None,
                        help="development only: line delay per volt, s/V")
    parser.add_argument("--line", type=float, default=None,
                        help="development only: line delay at vctrl, s")
    args = parser.parse_args(argv)

    offsets = np.geomspace(OFFSET_LOW, OFFSET_HIGH, OFFSET_POINTS)
    try:
        context = spice.Context("noise", args.corner, args.wire_scale)
        spent = [spice.cpu_seconds()]
        spice.progress("noise", f"lock point of the periodic line at {context.corner}")
        point = operating_point(context, args)
        spent.append(spice.cpu_seconds())
        spice.progress("noise", f"charge kicks in band {point['band']} at {point['vctrl']:.4f} V")
        isf, linearity, kicks = run_kicks(context, point)
        spent.append(spice.cpu_seconds())
        spice.progress("noise", ".noise of the stage, bias, pump and output path")
        noise = run_noise(context, point)
        loop_values = loop_figures(context, point)
        spent.append(spice.cpu_seconds())
        psd = estimate(point, isf, noise, loop_values, context.vdd, offsets)
        jitter = {name: rms_jitter(offsets, values) for name, values in psd.items()}
        jitter["total"] = rms_jitter(offsets, sum(psd.values()))
        bandwidth = model_loop.bandwidth_from_gain(loop_values["g"], point["period"])
        ratios = edge_model_ratios(isf, noise, context.vdd)
    except (spice.SpiceError, measure.MeasureError, ValueError, RuntimeError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    carrier = MULTIPLY / point["period"]
    print("note: random jitter is an estimate from simulated sensitivities and device noise "
          "(.noise), never the jitter of a noiseless transient")
    print(f"rj_ps = {jitter['total'] * 1e12:.3f}")
    for name in ("line", "bias", "pump", "receiver", "output"):
        print(f"rj_{name}_ps = {jitter[name] * 1e12:.3f}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"loop_bw_mhz = {bandwidth / 1e6:.2f}")
    print(f"kick_linearity_pct = {linearity * 100:.2f}")
    for node in ("mid", "out"):
        tau, h = isf[node]
        print(f"isf_{node}_ps_per_fc = {np.max(np.abs(h)) * 1e-3:.3f}")
        print(f"edge_model_{node}_ratio = {ratios[node]:.3f}")
    print(f"note: CPU {spent[1] - spent[0]:.0f} s for the lock point, {spent[2] - spent[1]:.0f} s "
          f"for the kicks, {spent[3] - spent[2]:.0f} s for .noise and the pump and PFD decks")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    largest = max(("line", "bias", "pump", "receiver", "output"), key=lambda name: jitter[name])
    print(f"Random jitter at {context.corner} is estimated at {jitter['total'] * 1e12:.2f} ps rms "
          f"from 1 to 100 MHz, mostly from the {largest}, with a loop bandwidth of "
          f"{bandwidth / 1e6:.1f} MHz.", file=sys.stderr)

    record = {"corner": context.corner, "wire_scale": context.values["wire_scale"],
              "point": {key: value for key, value in point.items() if key != "trace"},
              "loop": loop_values, "bandwidth_hz": bandwidth,
              "rj_s": jitter, "edge_model_ratio": ratios,
              "isf": {node: {"tau_s": isf[node][0].tolist(), "h_s_per_c": isf[node][1].tolist()}
                      for node in isf},
              "kicks": kicks, "offsets_hz": offsets.tolist(),
              "phase_noise_dbc": {name: phase_noise_dbc(offsets, values, carrier).tolist()
                                  for name, values in psd.items()}}
    (context.workdir / "noise.json").write_text(json.dumps(record, indent=1, default=float))
    if args.plot:
        title = (f"noise bench at {context.corner}, wire_scale {context.values['wire_scale']:g}, "
                 f"band {point['band']}, vctrl {point['vctrl']:.4f} V\n"
                 "estimate from .noise and simulated kick sensitivities")
        plot(args.plot, offsets, psd, jitter, carrier, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
