#!/usr/bin/env python3
# ==============================================================================
# pumpseeds.py : pump up and down currents over mismatch seeds
# ==============================================================================
"""Up and down pump currents of the bias block and pump at DC over fixed seeds.

Each seed runs one deck with mismatch on. It reads its own vlo and vhi,
then sets vctrl to vlo, the corner's lock point and vhi, and at each takes
the current into vctrl with the up switch alone on and with the down switch
alone on. With both switches on the dummy side at the lock point, it reads
the dummy node's offset from vctrl, which sets the charge the switched nodes
carry at each edge.
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from biasmismatch import LOCK_VCTRL, SEEDS  # noqa: E402
from mismatch import seed_context  # noqa: E402
from phasemult import spice  # noqa: E402

LEVELS = ("vlo", "lock", "vhi")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(lock, vdd, mismatch, title):
    """Bias and pump, up alone then down alone at vlo, lock and vhi."""
    high = f"{vdd:.4f}"
    lines = [f"* {title}",
             f"Vdd    vdd    0 {high}",
             f"Vctrl  vctrl  0 {lock:.5f}",
             f"Vup    up     0 {high}",
             "Vupb   upb    0 0",
             "Vdn    dn     0 0",
             f"Vdnb   dnb    0 {high}",
             "xbias  vctrl vdd vbn vbp icp vlo vhi vdd 0 bias",
             "xcp    up upb dn dnb icp vctrl vdd 0 cp",
             "",
             f".param mismatch = {1 if mismatch else 0}",
             ".control",
             "op",
             "let low = v(vlo)",
             "let high = v(vhi)",
             f"set levels = ( \"$&low\" \"{lock:.5f}\" \"$&high\" )",
             f"set names = ( {' '.join(LEVELS)} )",
             "setplot const",
             "let k = 1",
             "while k <= 3",
             "  set name = $names[$&k]",
             "  set level = $levels[$&k]",
             "  alter Vctrl dc = $level",
             f"  alter Vup dc = {high}",
             "  alter Vupb dc = 0",
             "  alter Vdn dc = 0",
             f"  alter Vdnb dc = {high}",
             "  op",
             "  let iup = i(Vctrl)",
             "  echo \"iup_$name = $&iup\"",
             "  alter Vup dc = 0",
             f"  alter Vupb dc = {high}",
             f"  alter Vdn dc = {high}",
             "  alter Vdnb dc = 0",
             "  op",
             "  let idn = -i(Vctrl)",
             "  echo \"idn_$name = $&idn\"",
             "  let k = k + 1",
             "end",
             f"alter Vctrl dc = {lock:.5f}",
             "alter Vup dc = 0",
             f"alter Vupb dc = {high}",
             "alter Vdn dc = 0",
             f"alter Vdnb dc = {high}",
             "op",
             "let offset = v(xcp.dummy) - v(vctrl)",
             "echo \"dummy_offset = $&offset\"",
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level_figures(figures):
    """Mismatch (up over down, minus one) and mean current at each level."""
    result = {}
    for level in LEVELS:
        up, down = figures.get(f"iup_{level}"), figures.get(f"idn_{level}")
        if up is None or down is None:
            raise spice.SpiceError(f"currents at {level} missing")
        if not (up > 0 and down > 0):
            raise spice.SpiceError(f"currents at {level} not positive: up {up}, down {down}")
        result[level] = {"up": up, "down": down, "mismatch": up / down - 1,
                         "mean": (up + down) / 2}
    if "dummy_offset" not in figures:
        raise spice.SpiceError("dummy offset missing")
    result["dummy_offset"] = figures["dummy_offset"]
    return result


def rms(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    return math.sqrt(sum(value * value for value in values) / len(values))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def run_seed(context, lock, mismatch):
    name = "seed" if mismatch else "nominal"
    title = f"pump seeds bench, {'mismatch' if mismatch else 'nominal'}"
    text, figures = spice.run(context, name, deck(lock, context.vdd, mismatch, title))
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    return level_figures(figures)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    context = spice.Context("pumpseeds", args.corner, args.wire_scale)
    lock = LOCK_VCTRL.get(context.corner, LOCK_VCTRL["tt"])
    try:
        nominal = run_seed(context.child("nominal"), lock, False)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            seeds = list(pool.map(lambda seed: run_seed(seed_context(context, seed), lock, True),
                                  SEEDS))
    except (spice.SpiceError, OSError) as error:
        print(f"pump seeds bench failed: {error}", file=sys.stderr)
        return 1
    if len({round(result["lock"]["up"], 15) for result in seeds}) < len(SEEDS):
        print("pump seeds bench failed: two seeds gave the same current", file=sys.stderr)
        return 1

    for seed, result in zip(SEEDS, seeds):
        cells = [f"{level} up {result[level]['up'] * 1e6:7.3f} dn {result[level]['down'] * 1e6:7.3f} "
                 f"{result[level]['mismatch'] * 100:+6.2f}%" for level in LEVELS]
        print(f"seed {seed:2d}: " + ", ".join(cells))
    for level in LEVELS:
        mismatch = [result[level]["mismatch"] for result in seeds]
        print(f"mismatch_{level}_nominal_pct = {nominal[level]['mismatch'] * 100:.3f}")
        print(f"mismatch_{level}_rms_pct = {rms(mismatch) * 100:.3f}")
        print(f"mismatch_{level}_worst_pct = {worst(mismatch) * 100:.3f}")

    offsets = [result["dummy_offset"] for result in seeds]
    print(f"dummy_offset_rms_mv = {rms(offsets) * 1e3:.3f}")
    print(f"dummy_offset_worst_mv = {worst(offsets) * 1e3:.3f}")

    # Each seed has its own window, so the mean is compared at the lock point alone
    mean = [result["lock"]["mean"] / nominal["lock"]["mean"] - 1 for result in seeds]
    print(f"mean_lock_nominal_ua = {nominal['lock']['mean'] * 1e6:.3f}")
    print(f"mean_lock_rms_pct = {rms(mean) * 100:.3f}")
    print(f"mean_lock_low_pct = {min(mean) * 100:.3f}")
    print(f"mean_lock_high_pct = {max(mean) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
