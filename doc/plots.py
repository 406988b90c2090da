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
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(data["time_ns"], data["vctrl_v"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(data["edges_ns"], data["errors_ps"], marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("tap 12 minus tap 0 (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock from preset, {data['corner']}, wire scale {data.get('wire_scale', 1):g}, "
                  f"band {data['band']}, transistors (lock bench)", fontsize=9)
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
