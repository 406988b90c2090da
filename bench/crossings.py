#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the crossings of the ranges
# ==============================================================================
"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

Every bench runs unchanged, as a command bench under a corner header and
cell netlist written here, and every figure it prints is held to the row of
the sign-off configuration that names it. The table goes to
build/crossings/crossings.md and crossings.json.
"""
import argparse
import datetime
import fcntl
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from phasemult import decks, measure, spice  # noqa: E402

OUT = ROOT / "build" / "crossings"
LIMITS = ROOT / "signoff" / "phasemult.limits.toml"
CONFIG = ROOT / "signoff" / "phasemult.toml"
WIRE_SCALE = 2
SEED = 1

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Slow and cold, fast and hot at low supply, and passives against transistors
# come first. The last three take the high end of the supply, where the V-to-I
# loses its hold on vlo with fast devices at 125 C, worst of all against slow
# passives.

CROSSINGS = {
    "ss_cold":        {"process": "ss", "vdd": 0.665, "temp": -40, "rspread": 1.2, "cspread": 1.2},
    "ff_hot":         {"process": "ff", "vdd": 0.665, "temp": 125, "rspread": 0.8, "cspread": 0.8},
    "ss_fast_rc":     {"process": "ss", "vdd": 0.665, "temp": 125, "rspread": 0.8, "cspread": 0.8},
    "ff_slow_rc":     {"process": "ff", "vdd": 0.735, "temp": -40, "rspread": 1.2, "cspread": 1.2},
    "ss_cold_high":   {"process": "ss", "vdd": 0.735, "temp": -40, "rspread": 1.2, "cspread": 1.2},
    "ff_hot_high":    {"process": "ff", "vdd": 0.735, "temp": 125, "rspread": 0.8, "cspread": 0.8},
    "ff_hot_slow_rc": {"process": "ff", "vdd": 0.735, "temp": 125, "rspread": 1.2, "cspread": 1.2},
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# The longest first, so that the pool ends on short runs. refdet is the
# detector alone, run by this script, in place of the two whole-IP runs of the
# missing-reference bench.

BENCHES = {
    "mismatch":      ["python3", "bench/mismatch.py"],
    "line":          ["python3", "bench/line.py"],
    "model":         ["python3", "bench/model.py"],
    "noise":         ["python3", "bench/noise.py"],
    "comb":          ["python3", "-m", "phasemult.spice", "bench/comb.sp"],
    "transfer":      ["python3", "bench/transfer.py"],
    "pfd":           ["python3", "-m", "phasemult.spice", "bench/pfd.sp"],
    "refdet":        ["python3", "bench/crossings.py", "detector"],
    "sampler":       ["python3", "bench/sampler.py"],
    "pumpstart":     ["python3", "bench/pumpstart.py"],
    "pump":          ["python3", "-m", "phasemult.spice", "bench/pump.sp"],
    "line_periodic": ["python3", "bench/line.py", "--periodic"],
}

# Time limits of the sign-off configuration, and these for the rest
OWN_MINUTES = {"comb": 20, "refdet": 10, "sampler": 20, "line_periodic": 60, "mismatch": 150}

# Run only when named. The settled periodic line costs about twice the
# first-edge bench and answers a band overlap near its row. The mismatch
# bench takes about 75 CPU-minutes a crossing for its 20 seeds.
ON_REQUEST = ("line_periodic", "mismatch")

# Benches whose figures are held to the rows of another bench
SAME_ROWS = {"line_periodic": "line"}

# Crossings kept as rows of the sign-off configuration, each the worst case of
# its rows in the crossing run, and the figures each prints there
KEPT = (("ss_fast_rc", "line"), ("ss_cold", "model"), ("ff_hot_high", "model"))
KEPT_FIGURES = {"line": ("fmin_mhz", "fmax_mhz", "overlap_min_pct"),
                "model": ("bw_mhz", "bw_seeds_mhz")}

# Figures held to a row of another bench. The combiner's nominal duty is one
# sample of the duty row, and the detector alone gives the detection time of
# the missing-reference row.
ALIASES = {
    "comb.duty_pct": "duty_cycle",
    "refdet.detect_ns": "refloss_detect",
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class CrossingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Header and environment
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def header_text(name, pdk=None):
    """Corner header of a crossing, in the form signoff writes."""
    crossing = CROSSINGS[name]
    pdk = Path(pdk) if pdk is not None else spice.pdk_root()
    models = pdk / "asap7" / "models" / "ngspice" / spice.MODEL_FILES[crossing["process"]]
    lines = [f"* {name} wire_scale={WIRE_SCALE}",
             f".include {models}",
             f".option seed={SEED}",
             f".temp {number(crossing['temp'])}",
             f".param vdd={number(crossing['vdd'])}",
             f".param wire_scale={WIRE_SCALE}",
             f".param rspread={number(crossing['rspread'])}",
             f".param cspread={number(crossing['cspread'])}"]
    return "\n".join(lines) + "\n"


def environment(name, folder):
    """Variables of a command bench run by signoff at the crossing."""
    crossing = CROSSINGS[name]
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(folder / "header.spice"),
                "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder),
                "SIGNOFF_CORNER": name,
                "SIGNOFF_PROCESS": crossing["process"],
                "SIGNOFF_VDD": number(crossing["vdd"]),
                "SIGNOFF_TEMP": number(crossing["temp"]),
                "SIGNOFF_SEED": str(SEED),
                "SIGNOFF_WIRE_SCALE": str(WIRE_SCALE),
                "SIGNOFF_RSPREAD": number(crossing["rspread"]),
                "SIGNOFF_CSPREAD": number(crossing["cspread"])})
    return env


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def load_rows(paths=(LIMITS, CONFIG)):
    """Every [[spec]] row of the sign-off files, by name."""
    rows = {}
    for path in paths:
        table = tomllib.loads(Path(path).read_text())
        for row in table.get("spec", []):
            if "figure" not in row or ("min" not in row and "max" not in row):
                raise CrossingError(f"{path}: row {row.get('name')} lacks a figure or a limit")
            rows[row["name"]] = row
    return rows


def applies(row):
    """Whether a row stands at a crossing, from its at table (wire scale only here)."""
    scales = row.get("at", {}).get("wire_scale")
    if scales is None:
        return True
    scales = scales if isinstance(scales, list) else [scales]
    return any(float(scale) == WIRE_SCALE for scale in scales)


def bench_minutes(path=CONFIG):
    """Time limit of each bench of the sign-off configuration, in minutes."""
    table = tomllib.loads(Path(path).read_text())
    return {bench["name"]: bench["minutes"] for bench in table.get("bench", [])
            if "minutes" in bench}


def rows_for(bench, rows):
    """Rows that judge the bench's figures, as (figure name, row)."""
    found = []
    owner = SAME_ROWS.get(bench, bench)
    for row in rows.values():
        if not applies(row):
            continue
        if row["figure"].startswith(owner + "."):
            found.append((row["figure"].split(".", 1)[1], row))
    for figure, name in ALIASES.items():
        source, _, short = figure.partition(".")
        if source == bench and name in rows and applies(rows[name]):
            found.append((short, rows[name]))
    return found


def margin(value, row):
    """Distance inside the nearer limit, negative outside."""
    inside = math.inf
    if "min" in row:
        inside = min(inside, value - row["min"])
    if "max" in row:
        inside = min(inside, row["max"] - value)
    return inside


def judge(values, row):
    """The worst value printed under a row's figure and whether the row holds it."""
    if "min" not in row and "max" not in row:
        raise CrossingError(f"row {row.get('name')} has no limit")
    if not values:
        return {"value": None, "status": "failed", "note": "figure not printed"}
    worst = min(values, key=lambda value: margin(value, row))
    return {"value": worst, "status": "met" if margin(worst, row) >= 0 else "missed",
            "note": ""}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def parse_figures(text):
    """Figures printed on stdout, each name with every value printed under it.

    Every line that is neither blank nor a note must be a figure with a
    finite number.
    """
    figures = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("note:"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CrossingError(f"line {count} is not a figure: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise CrossingError(f"line {count}: {match.group(2)!r} is not a number") from error
        if not math.isfinite(value):
            raise CrossingError(f"line {count}: {match.group(1)} is {value}")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise CrossingError("no figure printed")
    return figures


def table_entries(crossing, bench, figures, rows, failure=None):
    """Table lines of one bench run: each judged row, then each other figure."""
    judged = rows_for(bench, rows)
    entries = []
    for short, row in judged:
        if failure is not None:
            result = {"value": None, "status": "failed", "note": failure}
        else:
            result = judge(figures.get(short, []), row)
        notes = [result["note"]] if result["note"] else []
        if row["figure"] != f"{bench}.{short}":
            notes.append(f"held to {row['figure']}")
        if row.get("corners"):
            notes.append("row stands at " + ", ".join(row["corners"]) + " in sign-off")
        if row.get("stretch"):
            notes.append("stretch")
        entries.append({"crossing": crossing, "bench": bench, "figure": short,
                        "row": row["name"], "value": result["value"],
                        "values": figures.get(short, []) if failure is None else [],
                        "limit": limit_text(row), "status": result["status"],
                        "note": "; ".join(notes)})
    if failure is not None:
        if not judged:
            entries.append({"crossing": crossing, "bench": bench, "figure": "", "row": "",
                            "value": None, "values": [], "limit": "", "status": "failed",
                            "note": failure})
        return entries
    named = {short for short, _ in judged}
    for short, values in figures.items():
        if short in named:
            continue
        entries.append({"crossing": crossing, "bench": bench, "figure": short, "row": "",
                        "value": values[-1], "values": values, "limit": "",
                        "status": "no row", "note": ""})
    return entries


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_name():
    """Short commit hash, with dirty when the working tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    return head.stdout.strip() + (" dirty" if status.strip() else "")


# Process groups of the benches running now, stopped with this script
_running = set()
_running_lock = threading.Lock()


def stop_benches(signum, frame):
    """Stop every running bench and leave at once, the table holding the benches that ended."""
    with _running_lock:
        for pid in _running:
            try:
                os.killpg(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
    print(f"crossings: stopped by signal {signum}", file=sys.stderr, flush=True)
    os._exit(1)


def run_bench(crossing, bench, rows, netlist, out=None):
    """One bench at one crossing in its own folder; its table lines and CPU seconds."""
    folder = (OUT if out is None else out) / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(crossing))
    (folder / "cells.spice").write_text(netlist)
    minutes = bench_minutes().get(bench, OWN_MINUTES.get(bench))
    if minutes is None:
        raise CrossingError(f"no time limit for bench {bench}")

    # The bench and its ngspice runs share one process group, so that a bench
    # over its time is stopped whole. wait4 gives the CPU of the bench and of
    # every ngspice run it waited for, apart from the benches running beside it.
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(BENCHES[bench], cwd=ROOT, env=environment(crossing, folder),
                                   stdout=out, stderr=err, start_new_session=True)
        with _running_lock:
            _running.add(process.pid)
        stopped = threading.Event()

        def stop():
            stopped.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        with _running_lock:
            _running.discard(process.pid)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = round(usage.ru_utime + usage.ru_stime, 1)
    stdout = (folder / "stdout.txt").read_text()
    stderr = (folder / "stderr.txt").read_text()

    failure = None
    figures = {}
    if stopped.is_set():
        failure = f"stopped at its limit of {minutes} minutes"
    elif process.returncode != 0:
        last = stderr.strip().splitlines()[-1] if stderr.strip() else "no message"
        failure = f"exit {process.returncode}: {last}"
    else:
        try:
            figures = parse_figures(stdout)
        except CrossingError as error:
            failure = str(error)
    entries = table_entries(crossing, bench, figures, rows, failure)
    for entry in entries:
        entry["cpu_s"] = cpu
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="run this crossing (repeatable); every crossing by default")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run this bench (repeatable); all but " + " and ".join(ON_REQUEST)
                        + " by default")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    signal.signal(signal.SIGTERM, stop_benches)
    signal.signal(signal.SIGINT, stop_benches)

    rows = load_rows()
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or [bench for bench in BENCHES if bench not in ON_REQUEST]
    netlist = spice.leaf_netlist()
    run = run_name()
    tasks = [(crossing, bench) for bench in BENCHES if bench in benches
             for crossing in crossings]

    # The table is rewritten as each bench ends, so that a run stopped early
    # keeps what it has done.
    fresh = []
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        futures = {pool.submit(run_bench, *task, rows, netlist): task for task in tasks}
        for future in as_completed(futures):
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            entries = future.result()
            for entry in entries:
                entry.update({"run": run, "time": stamp})
            fresh += entries
            record(entries, futures[future])

    bad = [entry for entry in fresh if entry["status"] in ("failed", "missed")]
    for entry in bad:
        print(f"{entry['crossing']} {entry['bench']} {entry['figure'] or '-'}: "
              f"{entry['status']} {entry['note']}".rstrip(), file=sys.stderr)
    return 1 if bad else 0


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def record(entries, task):
    """Put one bench run's entries in the table in place of its earlier ones.

    A lock file keeps two runs of this script from writing the table at once.
    """
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "crossings.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = OUT / "crossings.json"
        earlier = []
        if path.is_file():
            try:
                earlier = json.loads(path.read_text())
            except ValueError:
                earlier = []
        write_table(merged(earlier, entries, {task}))


def merged(earlier, fresh, tasks):
    """Earlier entries of benches not run now, then this run's entries."""
    try:
        kept = [entry for entry in earlier if (entry["crossing"], entry["bench"]) not in tasks]
    except (KeyError, TypeError):
        kept = []
    order = {name: index for index, name in enumerate(CROSSINGS)}
    benches = {name: index for index, name in enumerate(BENCHES)}
    return sorted(kept + fresh, key=lambda entry: (order.get(entry["crossing"], 99),
                                                   benches.get(entry["bench"], 99)))


def value_text(entry):
    if entry["value"] is None:
        return "none"
    values = entry.get("values") or [entry["value"]]
    text = f"{entry['value']:.5g}"
    if len(values) > 1:
        text += " (of " + ", ".join(f"{value:.4g}" for value in values) + ")"
    return text


def write_table(table):
    OUT.mkdir(parents=True, exist_ok=True)
    replace(OUT / "crossings.json", json.dumps(table, indent=1))
    lines = ["# Block benches at the crossings", "",
             f"Every bench ran at wire scale {WIRE_SCALE}. The crossings are listed below.", "",
             "| crossing | process | vdd (V) | temp (C) | rspread | cspread |",
             "|---|---|---|---|---|---|"]
    for name, crossing in CROSSINGS.items():
        lines.append(f"| {name} | {crossing['process']} | {crossing['vdd']} | "
                     f"{crossing['temp']} | {crossing['rspread']} | {crossing['cspread']} |")
    lines += ["", "Each figure is held to the row named beside it, the worst value where the "
              "bench prints several.", "",
              "| crossing | bench | figure | row | value | limit | status | CPU (s) | run | note |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in table:
        cpu = "" if entry.get("cpu_s") is None else f"{entry['cpu_s']:.0f}"
        lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['figure']} | "
                     f"{entry['row']} | {value_text(entry)} | {entry['limit']} | "
                     f"{entry['status']} | {cpu} | {entry['run']} | {entry['note']} |")
    replace(OUT / "crossings.md", "\n".join(lines) + "\n")


def replace(path, text):
    """Write through a temporary file, so that a stopped run never leaves half a table."""
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
# Detector alone
# ------------------------------------------------------------------------------
# The receiver and the detector, fed like the whole IP. The reference runs at
# 400 MHz, the longest time between windows, with the 30% duty at the low end
# of its range, and stops low in one run and high in the other.

DETECT_PERIOD = 2.5e-9
DETECT_DUTY = 0.3
DETECT_CYCLES = 6
DETECT_TAIL = 60e-9
DETECT_STEP = 2e-12
DETECT_PROBES = ("v(ref_buf)", "v(ref_lost)", "v(xdet.timer)")


def detector_deck(vdd, level):
    points = decks.reference_edges(DETECT_PERIOD, DETECT_CYCLES, duty=DETECT_DUTY)
    stop = decks.REF_START + DETECT_CYCLES * DETECT_PERIOD
    if level:
        points.append((stop + decks.EDGE, 1))
    name = "high" if level else "low"
    lines = [f"* crossings, reference detector alone, reference stopped {name}",
             f"Vdd     vdd     0 {vdd:.4f}",
             f"Vref    ref_src 0 {decks.pwl(points, vdd)}",
             "Rref    ref_src ref_in 50",
             "Cref    ref_in  0 200f",
             "xrx     ref_in ref_buf vdd 0 rx",
             "xdet    ref_buf ref_lost x vdd 0 refdet",
             "* line stage 0, the PFD and the sampler clock on ref_buf",
             "Cbuf    ref_buf 0 11f",
             "Cx      x       0 20f",
             f".tran 1p {stop + DETECT_TAIL:.5e} 0 {DETECT_STEP:.3e}",
             ".options method=trap",
             ".save " + " ".join(DETECT_PROBES),
             ".control",
             "run",
             "wrdata detector.txt " + " ".join(DETECT_PROBES),
             "echo spice_done",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def detection(time, ref_buf, ref_lost, timer, vdd):
    """Last rising reference edge to ref_lost, and the timer's peak while the reference runs."""
    edges, lost = measure.loss_detection(time, ref_buf, ref_lost, vdd)
    running = (time > edges[1]) & (time < edges[-1])
    return {"detect_ns": (lost - edges[-1]) * 1e9,
            "timer_peak_mv": float(np.max(timer[running])) * 1e3}


def detector():
    """The detector alone at the corner of the environment; prints its figures."""
    context = spice.Context("crossings_refdet", "tt", WIRE_SCALE)
    results = []
    for level in (0, 1):
        sub = context.child("high" if level else "low")
        spice.run(sub, "detector", detector_deck(context.vdd, level))
        time, (ref_buf, ref_lost, timer) = spice.read_table(sub.workdir / "detector.txt", 3)
        results.append(detection(time, ref_buf, ref_lost, timer, context.vdd))
    for level, result in enumerate(results):
        print(f"stopped_level = {level}")
        print(f"detect_ns = {result['detect_ns']:.4g}")
    print(f"timer_peak_mv = {max(result['timer_peak_mv'] for result in results):.4g}")
    return 0


# ------------------------------------------------------------------------------
# Kept crossings
# ------------------------------------------------------------------------------

def kept(tasks=KEPT):
    """The kept crossings side by side, as one command bench; prints their figures.

    Under signoff the cells are those it hands over, so that a planted fault
    reaches the crossings too, and each crossing writes its own header.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        netlist = spice.leaf_netlist()
        out = OUT / "kept"
    rows = load_rows()
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        runs = list(pool.map(lambda task: run_bench(*task, rows, netlist, out), tasks))

    cpu = 0.0
    for (crossing, bench), entries in zip(tasks, runs):
        failed = [entry for entry in entries if entry["status"] == "failed"]
        if failed:
            raise CrossingError(f"{bench} at {crossing}: {failed[0]['note']}")
        found = {entry["figure"]: entry["values"] for entry in entries}
        for figure in KEPT_FIGURES[bench]:
            if not found.get(figure):
                raise CrossingError(f"{bench} at {crossing} printed no {figure}")
            for value in found[figure]:
                print(f"{figure} = {value:.6g}")
        cpu += entries[0]["cpu_s"]
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["kept"]:
        signal.signal(signal.SIGTERM, stop_benches)
        signal.signal(signal.SIGINT, stop_benches)
        try:
            sys.exit(kept())
        except (CrossingError, spice.SpiceError, OSError) as error:
            sys.exit(f"kept crossings: {error}")
    if sys.argv[1:2] == ["detector"]:
        try:
            sys.exit(detector())
        except (spice.SpiceError, measure.MeasureError, OSError) as error:
            sys.exit(f"detector: {error}")
    sys.exit(main())
