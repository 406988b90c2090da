#!/usr/bin/env python3
# ==============================================================================
# recovery.py : lock, lost reference and relock on transistors
# ==============================================================================
"""The whole IP with its logic in the deck: lock, a stopped reference, relock.

The logic runs through d_cosim with the test register's short counts and
the band override set to the band that the model's search keeps at the
reference period. The reference runs, stops low, and runs again.
"""
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import coldstart, timing  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402

FIRST_CYCLES = 36           # reference periods to the first lock and beyond
GAP_CYCLES = 50             # periods with the reference stopped low
SECOND_CYCLES = 40          # periods after the restart
# Trap at 3 ps with KLU runs the whole IP in preset as the missing-reference
# bench does, at about a third of the CPU of gear at 2 ps without KLU, because
# the run takes the largest step almost everywhere. A run that stops on its
# time step is tried once more with gear at 2 ps and the default solver.
SETTINGS = {"trap": (("trap", 3e-12, True), ("gear", 2e-12, False)),
            "gear": (("gear", 2e-12, False), ("gear", 1e-12, False))}
RUN_TIMEOUT = 5 * 3600      # wall seconds for the one long run
HOLD_DELAY = 1e-9           # ref_lost to the start of the stopped-reference window
END_COMPARES = 4            # last compares that must show a line one period long
END_TOLERANCE = 4e-12       # tap 0 to tap 12 over those compares
TABLE = "recovery.txt"


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def high_at(time, wave, when, vdd):
    return bool(np.interp(when, time, wave) > vdd / 2)


def band_at(time, waves, when, vdd):
    return sum(int(high_at(time, waves[f"band{bit}"], when, vdd)) << bit for bit in range(3))


def first_after(edges, start, stop=np.inf):
    inside = edges[(edges > start) & (edges <= stop)]
    return float(inside[0]) if inside.size else None


def analyse(time, waves, vdd, period, restart, model_band):
    """Figures of the first lock, the stopped reference and the relock.

    waves maps the probe names of decks.RECOVERY_PROBES, without v(), to
    their samples, with supply as the current drawn from vdd. restart is the
    first rising reference edge after the gap. recovered needs ref_lost
    asserted, the sequencer cleared before the restart, the lock flag back
    and held to the end in the band of the first lock and of the model's
    search, and the line one period long over the last compares.
    """
    names = ("xdut.tap0", "xdut.tap12", "clk_out", "xdut.vctrl", "supply", "ref_buf",
             "ref_lost", "preset", "pfd_en", "locked", "cal_fail", "band0", "band1", "band2")
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"probes missing from the run: {', '.join(missing)}")
    half = vdd / 2
    result = {}

    # Reference bursts
    edges = measure.crossings(time, waves["ref_buf"], half)
    first = edges[edges < restart - period / 2]
    second = edges[edges >= restart - period / 2]
    if first.size < 2 or second.size < END_COMPARES + 2:
        raise measure.MeasureError("the reference bursts are missing or too short")
    last = float(first[-1])
    result["first_cycles"] = int(first.size)
    result["second_cycles"] = int(second.size)

    # First lock
    flag = waves["locked"]
    rises = measure.crossings(time, flag, half)
    falls = measure.crossings(time, flag, half, "fall")
    lock = first_after(rises, time[0], last)
    result["first_locked"] = int(lock is not None)
    if lock is not None:
        result["first_lock_cycle"] = int(np.count_nonzero(first < lock))
        result["first_flag_held"] = int(first_after(falls, lock, last) is None)
    result["first_band"] = band_at(time, waves, last, vdd)

    # Loss detection and sequencer reset
    lost = first_after(measure.crossings(time, waves["ref_lost"], half), last, restart)
    result["ref_lost"] = int(lost is not None)
    cleared = False
    if lost is not None:
        result["detect_ns"] = (lost - last) * 1e9
        locked_fall = first_after(falls, last, restart)
        pfd_fall = first_after(measure.crossings(time, waves["pfd_en"], half, "fall"), last, restart)
        preset_rise = first_after(measure.crossings(time, waves["preset"], half), last, restart)
        for name, when in (("locked_fall", locked_fall), ("pfd_en_fall", pfd_fall),
                           ("preset_rise", preset_rise)):
            if when is not None:
                result[f"{name}_ns"] = (when - lost) * 1e9
        before = restart - period / 4
        cleared = (not high_at(time, flag, before, vdd)
                   and not high_at(time, waves["pfd_en"], before, vdd)
                   and high_at(time, waves["preset"], before, vdd))
        result["reset_band"] = band_at(time, waves, before, vdd)

        # Stopped-reference window
        window = (time >= lost + HOLD_DELAY) & (time <= before)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError("the reference restarts too soon after ref_lost")
        clk_out = waves["clk_out"][window]
        rail = vdd if clk_out[-1] > half else 0.0
        result["out_rail_mv"] = float(np.max(np.abs(clk_out - rail))) * 1e3
        result["out_level"] = int(rail > 0)
        supply = waves["supply"][window]
        result["idd_mean_ua"] = measure.average_power(time, waves["supply"], vdd,
                                                      lost + HOLD_DELAY, before) / vdd * 1e6
        result["idd_peak_ua"] = float(np.max(supply)) * 1e6
    result["sequencer_cleared"] = int(cleared)
    vctrl = waves["xdut.vctrl"]
    stopped = (time >= last) & (time <= restart)
    result["vctrl_stop_min_v"] = float(np.min(vctrl[stopped]))
    result["vctrl_restart_v"] = float(np.interp(restart, time, vctrl))

    # Relock
    relock = first_after(rises, restart)
    result["relocked"] = int(relock is not None)
    held = False
    if relock is not None:
        result["relock_cycle"] = int(np.count_nonzero(second < relock))
        held = first_after(falls, relock) is None
    result["relock_flag_held"] = int(held)
    result["relock_band"] = band_at(time, waves, time[-1], vdd)
    result["model_band"] = int(model_band)
    result["cal_fail_seen"] = int(np.any(waves["cal_fail"] > half))

    # Line at the end
    taps = measure.crossings(time, waves["xdut.tap0"], half)
    feedback = measure.crossings(time, waves["xdut.tap12"], half)
    taps = taps[taps > restart]
    if taps.size < END_COMPARES:
        raise measure.MeasureError("too few tap-0 edges after the restart")
    errors = measure.lag(taps[-END_COMPARES:], feedback, period)
    line_ok = errors.size == END_COMPARES and bool(np.all(np.abs(errors) <= END_TOLERANCE))
    if errors.size:
        result["end_error_ps"] = float(errors.mean()) * 1e12
        result["end_error_max_ps"] = float(np.max(np.abs(errors))) * 1e12
    result["line_one_period"] = int(line_ok)
    result["errors_ps"] = (measure.lag(taps, feedback, period) * 1e12).tolist()

    right_band = result["relock_band"] == result["first_band"] == model_band
    result["recovered"] = int(result["ref_lost"] and cleared and result["relocked"] and held
                              and right_band and line_ok and not result["cal_fail_seen"])
    return result


def read_waves(path):
    """The run's table as named waves, with the supply as the current drawn."""
    time, columns = spice.read_table(path, len(decks.RECOVERY_PROBES))
    waves = {}
    for probe, column in zip(decks.RECOVERY_PROBES, columns):
        name = probe[2:-1]
        waves["supply" if probe == "i(Vdd)" else name] = -column if probe == "i(Vdd)" else column
    return time, waves


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, time, waves, vdd, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    nanoseconds = time * 1e9
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(10, 9))
    axes[0].plot(nanoseconds, waves["xdut.vctrl"])
    axes[0].set_ylabel("vctrl (V)")
    for offset, name in enumerate(("ref_lost", "preset", "pfd_en", "locked")):
        axes[1].plot(nanoseconds, waves[name] / vdd + 1.2 * offset, label=name)
    axes[1].set_yticks([])
    axes[1].legend(loc="upper right", fontsize=7)
    band = sum((waves[f"band{bit}"] > vdd / 2).astype(int) << bit for bit in range(3))
    axes[2].plot(nanoseconds, band, label="band")
    axes[2].plot(nanoseconds, waves["clk_out"] / vdd * 2, label="clk_out (scaled)", lw=0.3)
    axes[2].legend(loc="upper right", fontsize=7)
    axes[3].plot(nanoseconds, waves["supply"] * 1e3, lw=0.3)
    axes[3].set_ylabel("supply (mA)")
    axes[3].set_xlabel("time (ns)")
    figure.suptitle(f"recovered = {result['recovered']}")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def short_count_estimate(params, band, period):
    """Cycles from PFD release to the lock flag in the model, with the short counts."""
    constants = dict(timing.constants())
    constants["LOCK_CYCLES"] = constants["TEST_LOCK_CYCLES"]
    return coldstart.lock_cycles(params, band, period, 0.5, constants)


def run(context, period, band, first, gap, second, settings):
    lock_bench = spice.load_bench("lock")
    program = lock_bench.compile_logic(context.workdir, band)
    title = f"recovery bench, logic in the loop, band {band}"
    tries = [("recovery" if attempt == 0 else f"recovery_retry{attempt}",
              decks.recovery_deck(context.vdd, period, first, gap, second, title, program, method),
              spice.setting_text(*method))
             for attempt, method in enumerate(settings)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_tries(context, tries, again=spice.stopped_on_step, timeout=RUN_TIMEOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def report(result):
    for key, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--freq-mhz", type=float, default=667.0)
    parser.add_argument("--first", type=int, default=FIRST_CYCLES)
    parser.add_argument("--gap", type=int, default=GAP_CYCLES)
    parser.add_argument("--second", type=int, default=SECOND_CYCLES)
    parser.add_argument("--band", type=int, default=None,
                        help="skip the model and preset this band (deck trials only)")
    parser.add_argument("--method", choices=sorted(SETTINGS), default="trap")
    parser.add_argument("--name", default="recovery", help="run folder under build/run")
    parser.add_argument("--analyse", action="store_true",
                        help="analyse the table of an earlier run in the same folder")
    args = parser.parse_args(argv)

    context = spice.Context(args.name, args.corner, args.wire_scale)
    period = 1e-6 / args.freq_mhz
    setup = context.workdir / "setup.json"

    # Model search and operating point
    if args.analyse:
        saved = json.loads(setup.read_text())
        band, model_band, cpu = saved["band"], saved["model_band"], saved["cpu_s"]
        args.first, args.gap, args.second = saved["first"], saved["gap"], saved["second"]
    else:
        if args.band is None:
            model_bench = spice.load_bench("model")
            params = model_bench.measure(context.child("model"), 1 / period, search_only=True)
            model_band, probes = coldstart.search_band(params, period)
            band = model_band
            print(f"model_band = {model_band}")
            print(f"search_probes = {probes}")
            print(f"model_lock_cycles_short = {short_count_estimate(params, band, period)}")
        else:
            band = model_band = args.band
        print(f"model_cpu_s = {spice.cpu_seconds():.1f}")
        spice.load_bench("lock").operating_point(context, 0)
        cpu = run(context, period, band, args.first, args.gap, args.second,
                  SETTINGS[args.method])
        setup.write_text(json.dumps({"band": band, "model_band": model_band, "cpu_s": cpu,
                                     "first": args.first, "gap": args.gap,
                                     "second": args.second}))

    # Analysis
    time, waves = read_waves(context.workdir / TABLE)
    restart = decks.REF_START + (args.first + args.gap) * period
    result = analyse(time, waves, context.vdd, period, restart, model_band)
    running = args.first + args.second
    result.update({"band_override": band, "cycles_running": running,
                   "cycles_stopped": args.gap, "run_cpu_s": cpu,
                   "run_cpu_s_per_ns": cpu / (time[-1] * 1e9)})
    if not args.analyse:
        result["bench_cpu_s"] = spice.cpu_seconds()
    report(result)
    plot(context.workdir / "recovery.png", time, waves, context.vdd, result)
    result.update({"corner": context.corner, "wire_scale": context.values["wire_scale"],
                   "period_ns": period * 1e9})
    (context.workdir / "recovery.json").write_text(json.dumps(result))
    if not result["recovered"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
