#!/usr/bin/env python3
# ==============================================================================
# biasmismatch.py : line-length error from bias generator mismatch
# ==============================================================================
"""Common line-length error that the bias generator's mismatch gives, over fixed seeds.

Each seed runs one operating point of the bias block with mismatch on,
loaded by the pump and by one mismatch-free copy of a stage's two starving
devices with their drains at half the supply. A stage edge passes one
NMOS-starved and one PMOS-starved transition, so the line length is taken as
proportional to the mean of 1/I of the two devices.
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from phasemult.spice import seed_context  # noqa: E402
from phasemult import spice  # noqa: E402

SEEDS = tuple(range(1, 21))
LOCK_VCTRL = {"tt": 0.2935, "ss": 0.2525, "ff": 0.2845}
LINE = 1 / 667e6


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bias_deck(vctrl, vdd, mismatch, title):
    """Bias block and pump on supplies of their own, then powered down with en low."""
    lines = [f"* {title}",
             f"Vdd    vdd   0 {vdd:.4f}",
             f"Vddp   vddp  0 {vdd:.4f}",
             f"Vdds   vdds  0 {vdd:.4f}",
             f"Ven    en    0 {vdd:.4f}",
             f"Vctrl  vctrl 0 {vctrl:.5f}",
             "xbias  vctrl en vbn vbp icp vlo vhi vdd 0 bias",
             "xcp    0 vddp 0 vddp icp vctrl vddp 0 cp",
             "",
             "* Starving devices of one stage, without mismatch",
             "Nstage_p  drain_p vbp vdds vdds pmos_slvt nfin=80 l=40n",
             "Nstage_n  drain_n vbn 0    0    nmos_slvt nfin=48 l=40n",
             f"Vdrain_p  drain_p 0 {vdd / 2:.4f}",
             f"Vdrain_n  drain_n 0 {vdd / 2:.4f}",
             "",
             f".param mismatch = {1 if mismatch else 0}",
             ".control",
             "op",
             "let current_p = i(Vdrain_p)",
             "let current_n = -i(Vdrain_n)",
             "let supply_bias = -i(Vdd)",
             "let supply_pump = -i(Vddp)",
             'echo "stage_p_a = $&current_p"',
             'echo "stage_n_a = $&current_n"',
             'echo "bias_a = $&supply_bias"',
             'echo "pump_a = $&supply_pump"',
             "alter Ven dc = 0",
             "op",
             "let off_bias = -i(Vdd)",
             "let off_pump = -i(Vddp)",
             'echo "off_bias_a = $&off_bias"',
             'echo "off_pump_a = $&off_pump"',
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def stage_currents(context, name, vctrl, mismatch):
    title = f"bias mismatch bench, {'mismatch' if mismatch else 'nominal'}, vctrl {vctrl:.5f} V"
    text, figures = spice.run(context, name, bias_deck(vctrl, context.vdd, mismatch, title))
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    for key in ("stage_p_a", "stage_n_a", "bias_a", "pump_a"):
        if key not in figures or figures[key] <= 0:
            raise spice.SpiceError(f"{name}: {key} missing or not positive")
    for key in ("off_bias_a", "off_pump_a"):
        if key not in figures:
            raise spice.SpiceError(f"{name}: {key} missing")
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def line_errors(context, vctrl, jobs):
    nominal = stage_currents(context.child("nominal"), "nominal", vctrl, False)
    nominal_p, nominal_n = nominal["stage_p_a"], nominal["stage_n_a"]

    def one(seed):
        return stage_currents(seed_context(context, seed), "bias", vctrl, True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        currents = list(pool.map(one, SEEDS))
    current_p = np.array([figures["stage_p_a"] for figures in currents])
    current_n = np.array([figures["stage_n_a"] for figures in currents])
    if len(set(np.round(current_p / nominal_p, 9))) < len(SEEDS):
        raise spice.SpiceError("two seeds gave the same current, so a seed did not reach the deck")
    length = 0.5 * (nominal_p / current_p + nominal_n / current_n) - 1
    return {"error_p": current_p / nominal_p - 1, "error_n": current_n / nominal_n - 1,
            "length": length, "nominal_p": nominal_p, "nominal_n": nominal_n,
            "nominal": nominal}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--vctrl", type=float, default=None,
                        help="control voltage, the corner's lock point by default")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    context = spice.Context("biasmismatch", args.corner, args.wire_scale)
    vctrl = args.vctrl if args.vctrl is not None else LOCK_VCTRL.get(context.corner, LOCK_VCTRL["tt"])
    try:
        result = line_errors(context, vctrl, args.jobs)
    except (spice.SpiceError, OSError) as error:
        print(f"bias mismatch bench failed: {error}", file=sys.stderr)
        return 1

    for seed, error_p, error_n, length in zip(SEEDS, result["error_p"], result["error_n"],
                                              result["length"]):
        print(f"seed {seed:2d}: stage PMOS {error_p * 100:+.3f}%, stage NMOS {error_n * 100:+.3f}%, "
              f"line {length * LINE * 1e12:+.2f} ps")

    def rms(values):
        return math.sqrt(float(np.mean(np.square(values))))

    print(f"vctrl_v = {vctrl:.5f}")
    print(f"stage_p_nominal_ua = {result['nominal_p'] * 1e6:.3f}")
    print(f"stage_n_nominal_ua = {result['nominal_n'] * 1e6:.3f}")
    print(f"stage_p_error_rms_pct = {rms(result['error_p']) * 100:.3f}")
    print(f"stage_n_error_rms_pct = {rms(result['error_n']) * 100:.3f}")
    print(f"line_error_rms_ps = {rms(result['length']) * LINE * 1e12:.2f}")
    print(f"line_error_max_ps = {float(np.max(np.abs(result['length']))) * LINE * 1e12:.2f}")

    # Power at the lock point and powered down, nominal devices
    nominal = result["nominal"]
    print(f"bias_power_uw = {nominal['bias_a'] * context.vdd * 1e6:.1f}")
    print(f"pump_power_uw = {nominal['pump_a'] * context.vdd * 1e6:.1f}")
    print(f"off_bias_ua = {nominal['off_bias_a'] * 1e6:.3f}")
    print(f"off_pump_ua = {nominal['off_pump_a'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
