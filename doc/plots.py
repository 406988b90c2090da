#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet plots from the line and lock benches
# ==============================================================================
"""Draw doc/tuning_tt.png and doc/lock_tt.png.

The figures are generated: each is drawn from the JSON that a bench run
writes (make plots runs both benches at typical first) and names that run
in its title.
"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent


def tuning(data, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({p["band"] for p in data["points"]}):
        points = sorted((p for p in data["points"] if p["band"] == band), key=lambda p: p["vctrl"])
        axis.plot([p["vctrl"] for p in points], [p["line_ps"] / 1e3 for p in points],
                  marker="o", markersize=3, label=f"band {band}")
    for period, label in ((1.5, "667 MHz"), (2.5, "400 MHz")):
        axis.axhline(period, color="grey", linewidth=0.8, linestyle="--")
        axis.text(data["vlo"], period, label, fontsize=7, va="bottom")
    axis.set_xlabel("vctrl (V), vlo to vhi from the bias block")
    axis.set_ylabel("tap 0 to tap 12 delay (ns)")
    axis.set_title(f"Line tuning, {data['corner']}, wire scale {data.get('wire_scale', 1):g}, "
                   "transistors (line bench)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(data, out):
    trace = data["settle_trace"]
    cycles = range(len(trace["vctrl_v"]))
    figure, axes = plt.subplots(4, 1, figsize=(6, 8), dpi=100)
    axes[0].plot(cycles, trace["vctrl_v"], linewidth=0.8)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(cycles, trace["error_ps"], linewidth=0.8)
    axes[1].set_ylim(-400, 400)
    axes[1].set_ylabel("T_line - T (ps)")
    axes[2].step(cycles, trace["flag"], where="post", linewidth=0.8)
    axes[2].set_ylabel("lock flag")
    axes[2].set_xlabel("reference cycle")
    axes[0].set_title(f"Settling run, {data['corner']}, wire scale {data.get('wire_scale', 1):g}: "
                      "RTL at full counts around the fitted model (lock bench)", fontsize=8)
    steps = range(len(data["step_ps"]))
    axes[3].plot(steps, data["step_ps"], marker="o", markersize=3, linewidth=0.8,
                 label="transistors")
    axes[3].plot(steps, data["model_step_ps"], marker="x", markersize=3, linewidth=0.8,
                 label="model")
    axes[3].plot(range(len(data["long_ps"])), data["long_ps"], marker="s", markersize=3,
                 linewidth=0.8, label="transistors, long run")
    axes[3].axhline(data["phase_error_signed_ps"], color="grey", linewidth=0.8, linestyle="--",
                    label="zero of the pump charge")
    axes[3].set_ylabel("tap 12 - tap 0 (ps)")
    axes[3].set_xlabel("reference cycle from the PFD release")
    axes[3].set_title(f"Step and long runs in lock, band {data['band']}, transistors (lock bench)",
                      fontsize=8)
    axes[3].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--line", type=Path, default=Path("build/plots/line_tt.json"))
    parser.add_argument("--lock", type=Path, default=Path("build/plots/lock_tt.json"))
    args = parser.parse_args(argv)
    for path in (args.line, args.lock):
        if not path.is_file():
            sys.exit(f"plots: {path} is missing; run the bench with --json first")
    tuning(json.loads(args.line.read_text()), DOC / "tuning_tt.png")
    lock(json.loads(args.lock.read_text()), DOC / "lock_tt.png")


if __name__ == "__main__":
    main()
