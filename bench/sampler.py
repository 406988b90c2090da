#!/usr/bin/env python3
# ==============================================================================
# sampler.py : tap sampler sampling instant against tap 0
# ==============================================================================
"""Sampling instant of the tap sampler, relative to the rising tap-0 edge.

Taps 1 to 13 are driven with edges skewed against tap 0 by a grid of
offsets, rising in one cycle and falling in the next. The instant is where
the word read back changes, refined on a finer grid around it. Prints
instant_rise_ps, instant_fall_ps and instant_ps (their mean).
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from phasemult import spice  # noqa: E402

TAPS = 14
POWER_UP = 0.2e-9       # supply ramp
FIRST = 0.5e-9          # tap-0 edge that clears every flip-flop
RISE_EDGE = 1.5e-9      # tap-0 edge that samples rising data
FALL_EDGE = 2.5e-9      # tap-0 edge that samples falling data
SETTLE = 0.4e-9         # read-back delay after a sampling edge
STOP = 2.95e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ramp_points(edges, vdd, ramp, start_high=False):
    """PWL points of a wave that toggles at each edge (50% crossing) with a linear ramp."""
    level = 1 if start_high else 0
    points = [(0.0, level)]
    for edge in edges:
        points.append((edge - ramp / 2, level))
        level = 1 - level
        points.append((edge + ramp / 2, level))
    return "pwl(" + " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in points) + ")"


def skew_deck(skews, vdd, ramp, title):
    """Tap 0 rises at FIRST, RISE_EDGE and FALL_EDGE, tap k moves skews[k-1] after them.

    The run starts from a supply ramp instead of a DC point. Every slave latch
    holds at a static clock, so the DC solution leaves the latches at their
    metastable points, and the transient from there crawls in femtosecond
    steps. Each tap is driven through 500 ohm, and the run uses gear, because
    trap with ideal sources on the kit cell inputs also falls to such steps.
    The default solver takes over ten minutes for the same run, KLU under one.
    """
    if len(skews) != TAPS - 1:
        raise ValueError(f"need {TAPS - 1} skews, got {len(skews)}")
    clock_edges = [FIRST, FIRST + 0.5e-9, RISE_EDGE, RISE_EDGE + 0.5e-9, FALL_EDGE]
    lines = [f"* {title}",
             f"Vdd   vdd  0 pwl(0 0 {POWER_UP:.3e} {{vdd}})",
             f"Vtap0 src0 0 {ramp_points(clock_edges, vdd, ramp)}"]
    for k, skew in enumerate(skews, start=1):
        lines.append(f"Vtap{k} src{k} 0 {ramp_points([RISE_EDGE + skew, FALL_EDGE + skew], vdd, ramp)}")
    lines += [f"Rtap{k} src{k} tap{k} 500" for k in range(TAPS)]
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    samples = " ".join(f"q{k}" for k in range(1, TAPS))
    lines += [f"xsamp {taps} {samples} vdd 0 tapsamp",
              "",
              f".tran 1p {STOP:.4e} 0 2p uic",
              ".options method=gear klu",
              ".control",
              "run"]
    for when, tag in ((RISE_EDGE + SETTLE, "r"), (FALL_EDGE + SETTLE, "f")):
        for k in range(1, TAPS):
            lines.append(f"meas tran {tag}{k} find v(q{k}) at={when:.5e}")
            lines.append(f"print {tag}{k}")
    lines += ["echo spice_done", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_bits(figures, tag, vdd):
    """Logic levels of q1..q13 read back in one cycle; a level near mid-rail is an error."""
    bits = []
    for k in range(1, TAPS):
        name = f"{tag}{k}"
        if name not in figures:
            raise spice.SpiceError(f"{name} was not measured")
        value = figures[name] / vdd
        if 0.2 < value < 0.8:
            raise spice.SpiceError(f"{name} reads {figures[name]:.3f} V, neither 0 nor 1")
        bits.append(int(value >= 0.5))
    return bits


def instant(skews, bits, rising):
    """Skew at which the sampled value changes, midway between the two grid points.

    With rising data a bit reads 1 while the data edge comes before the
    sampling instant; with falling data it reads 0 then. The bits must change
    exactly once along increasing skew.
    """
    skews = np.asarray(skews, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if skews.ndim != 1 or skews.shape != bits.shape or skews.size < 2:
        raise ValueError("skews and bits must be equal 1-D arrays of two points or more")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews must increase")
    early = 1 if rising else 0
    passed = bits == early
    changes = np.nonzero(passed[:-1] != passed[1:])[0]
    if changes.size != 1 or not passed[0] or passed[-1]:
        raise ValueError(f"sampled bits {bits.tolist()} do not change once over the skews")
    index = changes[0]
    return 0.5 * (skews[index] + skews[index + 1])


def sweep(context, skews, ramp, name):
    deck = skew_deck(skews, context.vdd, ramp, f"sampler bench, {name}")
    _, figures = spice.run(context, name, deck)
    return read_bits(figures, "r", context.vdd), read_bits(figures, "f", context.vdd)


def refine(context, ramp, span, name):
    """Instants of rising and falling data, from a coarse grid and then a fine one."""
    # Both grids are offset by a quarter step, so that no edge is placed on
    # the instant found one level up, where a flip-flop would hang metastable.
    coarse = np.linspace(-span, span, TAPS - 1)
    coarse += 0.25 * (coarse[1] - coarse[0])
    rise_bits, fall_bits = sweep(context, coarse, ramp, f"{name}_coarse")
    out = {}
    for edge, bits in (("rise", rise_bits), ("fall", fall_bits)):
        centre = instant(coarse, bits, edge == "rise")
        step = coarse[1] - coarse[0]
        fine = np.linspace(centre - step, centre + step, TAPS - 1)
        out[edge] = (centre, fine + 0.25 * (fine[1] - fine[0]))
    fine_rise, _ = sweep(context, out["rise"][1], ramp, f"{name}_fine_rise")
    _, fine_fall = sweep(context, out["fall"][1], ramp, f"{name}_fine_fall")
    return (instant(out["rise"][1], fine_rise, True),
            instant(out["fall"][1], fine_fall, False))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--ramp-ps", type=float, default=100.0,
                        help="0 to 100% ramp of every tap edge")
    parser.add_argument("--span-ps", type=float, default=120.0,
                        help="coarse skew grid from -span to +span")
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("samp_skew", args.corner, args.wire_scale)
    rise, fall = refine(context, args.ramp_ps * 1e-12, args.span_ps * 1e-12, "skew")
    result = {"corner": context.corner, "ramp_ps": args.ramp_ps,
              "instant_rise_ps": rise * 1e12, "instant_fall_ps": fall * 1e12,
              "instant_ps": 0.5 * (rise + fall) * 1e12}
    for key in ("instant_rise_ps", "instant_fall_ps", "instant_ps"):
        print(f"{key} = {result[key]:.2f}")
    for path in [context.workdir / "sampler.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
