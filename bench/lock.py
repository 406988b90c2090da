#!/usr/bin/env python3
# ==============================================================================
# lock.py : closed loop on transistors, from preset to lock
# ==============================================================================
"""Closed loop at a corner: the logic locking the fitted model, then transistors in lock.

A whole transistor lock with the logic in the loop takes well over 30
CPU-minutes a corner, so two runs serve in its place. The loop parameters
are measured first by the model bench's block decks at the same corner. In
the settling run the RTL, at its full counts, searches the band and locks
the phase-domain model fitted to them, and its own lock flag must be
asserted and held. The transistor run then starts the whole IP from its DC
point at the settling run's band, with vctrl at the settling run's lock
point moved by a phase step, and runs ten cycles with the PFD on. It
shows the output count over ten periods, a correction of the right sign,
the power, and the static phase error as the skew at which the pump's net
charge per cycle crosses zero. The model runs the same step for
model_error_pct. With --full the logic instead runs inside the transistor
deck through d_cosim, from the DC point in reset to lock.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import compare, loop  # noqa: E402
from phasemult import decks, measure, spice  # noqa: E402


model_bench = spice.load_bench("model")

TOLERANCE = 1e-12           # settled error band
HOLD = 16                   # cycles inside the band to count as settled
COUNT_PERIODS = 10          # locked periods over which edges and power are taken
START_ERROR = 0.10          # least phase error at the start, as a share of the period
PROBE_MARGIN = 0.02         # line in the IP against the probe deck, as a share of the period
PUMP_TOLERANCE = 2e-3       # bias and pump nets, whole IP against the pump alone, volts
MAX_STEPS = (2e-12, 1e-12)  # a failed closed-loop run is tried once more at half the step
LOOP_TIMEOUT = 4 * 3600     # wall seconds, since one closed-loop run can pass an hour
COMPARE_CYCLES = 30         # cycles of a full run compared with the model
SETTLE_CYCLES = 900         # settling run at full counts, search and lock included
STEP_START = 0.5e-9         # reference held low after the DC point
STEP_RUN_IN = 4             # periods before the PFD acts, while the bias settles behind the line
STEP_CYCLES = 10            # transistor run in lock, cycles with the PFD on
STEP_SHARE = 0.03           # phase step of the transistor run, line short, as a share of the period
FIT_SKIP = 3                # first cycles of the step, while the edges in flight take up the change
END_SHARE = 0.75            # largest share of the start error left at the end of the run
OUT_PER_PERIOD = 6          # output edges a reference period in 6x mode
# Trap at 2.5 ps is the first setting, because at ff a 3 ps step does not
# converge across the emptying of a combiner stack node (decks.step_deck).
# A run that stops on its time step is tried again at 2 ps, first with trap,
# then with gear. The default solver comes last, for an operating point that
# KLU cannot find.
STEP_SETTINGS = (("trap", 2.5e-12, True), ("trap", 2e-12, True), ("gear", 2e-12, True),
                 ("gear", 2e-12, False))
RTL = ROOT / "rtl"
HARNESS = ROOT / "bench" / "lock_ctrl.sv"


# ------------------------------------------------------------------------------
# Preset band
# ------------------------------------------------------------------------------

def pick_band(delays, period):
    """The band with the longest line at vhi that still leaves START_ERROR to correct.

    delays holds the line at vhi of bands 0 upward. The probe deck carries
    slightly different loads from the IP, so PROBE_MARGIN is kept in hand.
    """
    limit = (1 - START_ERROR - PROBE_MARGIN) * period
    short = [band for band, delay in enumerate(delays) if delay <= limit]
    if not short:
        raise spice.SpiceError("every band reads long at vhi: reference too slow for the line")
    return max(short, key=lambda band: delays[band])


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def compile_logic(folder, band):
    """The RTL and the lock bench's register writes, compiled for d_cosim."""
    program = folder / "ctl.vvp"
    sources = [RTL / "phasemult_pkg.sv"] + sorted(
        path for path in RTL.glob("*.sv") if path.name != "phasemult_pkg.sv")
    command = ["iverilog", "-g2012", "-o", str(program), "-s", "lock_ctrl",
               f"-Plock_ctrl.BAND={band}", *map(str, sources), str(HARNESS)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError(f"iverilog failed: {result.stderr.strip()}")
    return program


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def operating_point(context, band):
    """DC point of the whole IP in reset, and its pump against the pump alone."""
    deck = decks.operating_deck(band, context.vdd, f"lock bench, operating point in band {band}")
    text, figures = spice.run(context, "op", deck)
    for name in ("op_vctrl", "op_x", "op_clk_out", "op_ref_lost", "op_idd"):
        if name not in figures:
            raise spice.SpiceError(f"operating point: {name} was not printed")
    whole = decks.node_voltages(text)
    alone_text, _ = spice.run(context, "pump_alone",
                              decks.pump_deck(figures["op_vctrl"], "lock bench, pump alone"))
    nets = decks.pump_differences(decks.node_voltages(alone_text), whole)
    worst = max(nets, key=lambda name: abs(nets[name][1] - nets[name][0]))
    deviation = nets[worst][1] - nets[worst][0]
    print(f"op_vctrl_v = {figures['op_vctrl']:.4f}")
    print(f"op_ref_lost_v = {figures['op_ref_lost']:.4f}")
    print(f"op_clk_out_v = {figures['op_clk_out']:.4f}")
    print(f"op_idd_ua = {figures['op_idd'] * 1e6:.1f}")
    print(f"op_pump_nets = {len(nets)}")
    print(f"op_pump_dev_mv = {deviation * 1e3:.3f}")
    print(f"note: largest pump or bias difference on {worst}", file=sys.stderr)
    if abs(deviation) > PUMP_TOLERANCE:
        raise spice.SpiceError(f"operating point: {worst} is {deviation * 1e3:.1f} mV off the pump alone")
    if figures["op_ref_lost"] < 0.9 * context.vdd:
        raise spice.SpiceError("operating point: ref_lost is low with the reference held")
    return figures


# ------------------------------------------------------------------------------
# Lock analysis
# ------------------------------------------------------------------------------

def rising_time(time, wave, vdd):
    """First time wave rises through vdd/2, or None."""
    edges = measure.crossings(time, wave, vdd / 2)
    return float(edges[0]) if edges.size else None


def flag_held(time, flag, vdd):
    """Time the logic's lock flag is asserted, and whether it stays high to the end."""
    asserted = rising_time(time, flag, vdd)
    if asserted is None:
        return None, False
    return asserted, bool(np.all(flag[time > asserted + 50e-12] > vdd / 2))


def analyse(time, tap0, tap12, clk_out, supply, vdd, period, enable, flag=None):
    """Per-cycle error from tap 0 to tap 12, settling, count and power.

    With flag (the logic's lock flag), locked also needs the flag asserted
    and held to the end of the run.
    """
    half = vdd / 2
    all_edges = measure.crossings(time, tap0, half)
    fb_edges = measure.crossings(time, tap12, half)
    before = all_edges[all_edges < enable]
    ref_edges = all_edges[all_edges > enable + period]
    if before.size == 0:
        raise measure.MeasureError("no reference edge before enable")
    if ref_edges.size < HOLD + COUNT_PERIODS + 2:
        raise measure.MeasureError("too few reference edges after enable")
    start_error = measure.lag(before[-1:], fb_edges, period)
    errors = measure.lag(ref_edges, fb_edges, period)
    if start_error.size != 1 or errors.size != ref_edges.size:
        raise measure.MeasureError("a tap-0 edge has no tap-12 edge within half a period")

    # the start error is taken at the last edge before the PFD can act
    result = {"initial_error_pct": 100 * abs(start_error[0]) / period,
              "errors_ps": (errors * 1e12).tolist(),
              "edges_ns": (ref_edges * 1e9).tolist()}
    settle = measure.settled_index(errors, TOLERANCE, HOLD)
    held = False
    if settle is not None:
        tail = errors[settle:]
        held = bool(np.all(np.abs(tail - tail[:HOLD].mean()) <= TOLERANCE))
        result["settle_cycles"] = settle
        result["phase_error_ps"] = abs(float(tail.mean())) * 1e12
        result["phase_error_signed_ps"] = float(tail.mean()) * 1e12
    start_index = (settle or 0) + HOLD
    enough = settle is not None and start_index + COUNT_PERIODS < ref_edges.size
    result["locked"] = int(held and enough)
    result["step_ps"] = [float(start_error[0]) * 1e12] + result["errors_ps"]
    if flag is not None:
        asserted, flag_on = flag_held(time, flag, vdd)
        result["flag_held"] = int(flag_on)
        if asserted is not None:
            result["flag_cycle"] = int(np.count_nonzero(ref_edges < asserted))
        result["locked"] = int(held and enough and flag_on)
    if enough:
        start = ref_edges[start_index]
        stop = start + COUNT_PERIODS * period
        out_edges = measure.crossings(time, clk_out, half)
        result["out_cycles"] = measure.count_between(out_edges, start, stop)
        result["power_mw"] = measure.average_power(time, supply, vdd, start, stop) * 1e3
    return result


# ------------------------------------------------------------------------------
# Settling run: logic and model
# ------------------------------------------------------------------------------

def settling_run(folder, params, period, cycles=SETTLE_CYCLES):
    """The RTL at full counts closed around the model; the per-cycle record."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.save(params_path)
    record = folder / "settle.json"
    record.unlink(missing_ok=True)
    sources = [RTL / "phasemult_pkg.sv"] + sorted(
        path for path in RTL.glob("*.sv") if path.name != "phasemult_pkg.sv")
    sys.path[:0] = [str(ROOT / "bench"), str(ROOT)]
    os.environ.update({"LOCK_PARAMS": str(params_path), "LOCK_PERIOD": repr(period),
                       "LOCK_CYCLES": str(cycles), "LOCK_RECORD": str(record)})
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="phasemult_ctrl", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    runner.test(test_module="lock_settle", hdl_toplevel="phasemult_ctrl", build_dir=folder,
                test_dir=folder, results_xml=str(folder / "results.xml"),
                timescale=("1ps", "1ps"), log_file=folder / "cocotb.log")
    if not record.is_file():
        raise spice.SpiceError(f"the settling run left no record, see {folder / 'cocotb.log'}")
    return json.loads(record.read_text())


def analyse_settling(record, period):
    """Lock flag, band and lock point of the settling run."""
    flag = np.asarray(record["locked"], dtype=int)
    errors = np.asarray(record["line_delay"], dtype=float) - period
    if flag.size < HOLD or flag.size != errors.size:
        raise measure.MeasureError("settling record is short or garbled")
    result = {"cal_fail": int(max(record["cal_fail"]))}
    asserted = np.flatnonzero(flag)
    held = asserted.size > 0 and bool(np.all(flag[asserted[0]:] == 1))
    result["flag_held"] = int(held)
    if asserted.size:
        result["flag_cycle"] = int(asserted[0])
    settle = measure.settled_index(errors, TOLERANCE, HOLD)
    result["settled"] = int(settle is not None and held and not result["cal_fail"])
    result["band"] = int(record["band"][-1])
    result["vctrl"] = float(record["vctrl"][-1])
    result["error_ps"] = float(errors[-1]) * 1e12
    return result


# ------------------------------------------------------------------------------
# Transistor run in lock
# ------------------------------------------------------------------------------

def charge_zero(edges, errors, time, vctrl, period):
    """Skew at which the pump's net charge per cycle crosses zero.

    The charge of the compare at each tap-0 edge is C_lf times the change of
    vctrl from half a period before that edge to half a period after it,
    where no pump pulse is running. A line through charge against skew
    gives the skew at which the loop settles, so a run of a few cycles gives
    the static error without waiting for the step to die out. Returns the
    zero and the slope in volts a second of skew.
    """
    before = np.interp(edges - period / 2, time, vctrl)
    after = np.interp(edges + period / 2, time, vctrl)
    inside = edges + period / 2 <= time[-1]
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three compares to fit the pump charge")
    slope, offset = np.polyfit(errors[inside], (after - before)[inside], 1)
    # a higher vctrl shortens the line, so a line that is long must be pumped up
    if not slope > 0:
        raise measure.MeasureError("the pump charge does not oppose the phase error")
    return float(-offset / slope), float(slope)


def analyse_step(time, tap0, tap12, clk_out, supply, vctrl, vdd, period, enable):
    """Phase step on transistors: sequence, static error, count and power.

    The sequence starts at the last tap-0 edge before the PFD can act. The
    correction has the right sign when every cycle from FIT_SKIP on moves
    the error toward zero and the run ends with less than END_SHARE of the
    start error. The static error is the zero of the pump charge per cycle
    against the error, from the compares with the PFD on. The PFD takes
    pfd_en on the first tap-0 edge after enable and compares from the next.
    """
    half = vdd / 2
    all_edges = measure.crossings(time, tap0, half)
    fb_edges = measure.crossings(time, tap12, half)
    before = all_edges[all_edges < enable]
    after = all_edges[all_edges > enable]
    if before.size == 0 or after.size < COUNT_PERIODS + 1:
        raise measure.MeasureError("too few reference edges around enable")
    edges = np.concatenate([before[-1:], after])
    sequence = measure.lag(edges, fb_edges, period)
    if sequence.size != edges.size:
        raise measure.MeasureError("a tap-0 edge has no tap-12 edge within half a period")

    picoseconds = sequence * 1e12
    start = picoseconds[0]
    moves = np.diff(picoseconds[FIT_SKIP:])
    right_sign = bool(np.all(np.sign(moves) == -np.sign(start))
                      and abs(picoseconds[-1]) < END_SHARE * abs(start))
    compares = slice(loop.PFD_START_CYCLES, None)
    zero, slope = charge_zero(edges[compares], sequence[compares], time, vctrl, period)
    result = {"step_ps": picoseconds.tolist(),
              "start_error_ps": float(start),
              "end_error_ps": float(picoseconds[-1]),
              "phase_error_signed_ps": zero * 1e12,
              "phase_error_ps": abs(zero) * 1e12,
              "charge_slope_uv_per_ps": slope * 1e-6,
              "right_sign": int(right_sign)}
    stop = edges[-1]
    begin = stop - COUNT_PERIODS * period
    out_edges = measure.crossings(time, clk_out, half)
    result["out_cycles"] = measure.count_between(out_edges, begin, stop)
    result["power_mw"] = measure.average_power(time, supply, vdd, begin, stop) * 1e3
    return result


def step_run(context, params, band, vctrl_lock, period, cycles=STEP_CYCLES):
    """The whole IP started in lock, moved by STEP_SHARE of a period."""
    gain = params.line_gain(vctrl_lock, band)
    vctrl0 = min(vctrl_lock + STEP_SHARE * period / gain, params.vhi)
    enable = STEP_START + STEP_RUN_IN * period
    tries = [("step" if attempt == 0 else f"step_retry{attempt}",
              decks.step_deck(band, context.vdd, period, STEP_RUN_IN + cycles + 1, vctrl0, enable,
                              f"lock bench, transistors in lock, band {band}", setting,
                              STEP_START),
              spice.setting_text(*setting))
             for attempt, setting in enumerate(STEP_SETTINGS)]
    spice.run_tries(context, tries, timeout=LOOP_TIMEOUT)
    time, (tap0, tap12, clk_out, vctrl, current, _) = spice.read_table(
        context.workdir / "step.txt", len(decks.STEP_PROBES))
    # ngspice gives a source's current into its + node, so the supply draw is -i(Vdd)
    result = analyse_step(time, tap0, tap12, clk_out, -current, vctrl, context.vdd, period, enable)
    result.update({"vctrl0": vctrl0, "time_ns": (time[::20] * 1e9).tolist(),
                   "vctrl_v": vctrl[::20].tolist()})
    return result


# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------

def bias_pole(params, period):
    """Lag of the stage bias behind vctrl, its pole, and the pole over the widest loop.

    The loop bandwidths are the model's at vlo, vhi and the lock point of
    the band that the model's search keeps at period.
    """
    tau = params.bias_tau
    if not tau > 0:
        raise loop.LoopError(f"bias lag of {tau * 1e9:g} ns was not measured")
    bandwidths = model_bench.loop_bandwidths(params, period)
    widest = max(bandwidths["ends"] + [bandwidths["at_lock"]])
    pole = 1 / (2 * np.pi * tau)
    return {"bias_lag_ns": tau * 1e9, "bias_pole_mhz": pole / 1e6,
            "bias_pole_ratio": pole / widest}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def two_runs(context, params, period):
    record = settling_run(context.workdir / "settle", params, period)
    settle = analyse_settling(record, period)
    trace = {"vctrl_v": record["vctrl"], "flag": record["locked"],
             "error_ps": [(delay - period) * 1e12 for delay in record["line_delay"]]}
    band = settle["band"]
    print(f"settle_band = {band}")
    print(f"settle_flag_cycle = {settle.get('flag_cycle', -1)}")
    print(f"settle_flag_held = {settle['flag_held']}")
    print(f"settle_cal_fail = {settle['cal_fail']}")
    print(f"settle_vctrl_v = {settle['vctrl']:.5f}")
    print(f"settle_error_ps = {settle['error_ps']:.3f}")
    operating_point(context, band)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    step = step_run(context, params, band, settle["vctrl"], period)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    sequence = np.array(step["step_ps"]) * 1e-12
    predicted = loop.step_response(params, band, period, step["vctrl0"], sequence.size)
    step["model_error_pct"] = compare.model_error_pct(sequence, predicted)
    step["model_step_ps"] = (predicted * 1e12).tolist()
    # Ten locked periods on transistors must give the right count and a right correction
    count_right = step["out_cycles"] == OUT_PER_PERIOD * COUNT_PERIODS
    step["locked"] = int(settle["settled"] and step["right_sign"] and count_right)
    print(f"step_cpu_s = {cpu:.1f}")
    print(f"step_cpu_s_per_cycle = {cpu / (STEP_RUN_IN + STEP_CYCLES + 1):.2f}")
    for key in ("start_error_ps", "end_error_ps", "phase_error_signed_ps", "phase_error_ps",
                "charge_slope_uv_per_ps", "right_sign", "out_cycles", "power_mw",
                "model_error_pct"):
        print(f"{key} = {step[key]:.4g}")
    print(f"locked = {step['locked']}")
    step.update({"settle": settle, "settle_trace": trace, "band": band})
    return step


def full_run(context, params, period, cycles, band):
    """The logic inside the transistor deck, from the DC point in reset to lock."""
    operating_point(context, 0)
    program = compile_logic(context.workdir, band)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    tries = [("loop" if attempt == 0 else f"loop_retry{attempt}",
              decks.lock_deck(context.vdd, period, cycles,
                              f"lock bench, logic in the loop, band {band}", program, max_step),
              spice.setting_text("gear", max_step))
             for attempt, max_step in enumerate(MAX_STEPS)]
    spice.run_tries(context, tries, again=spice.stopped_on_step, timeout=LOOP_TIMEOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (tap0, tap12, clk_out, vctrl, current, _, pfd_en, flag) = spice.read_table(
        context.workdir / "lock.txt", len(decks.LOCK_PROBES))
    enable = rising_time(time, pfd_en, context.vdd)
    if enable is None:
        raise spice.SpiceError("the logic never raised pfd_en")
    result = analyse(time, tap0, tap12, clk_out, -current, context.vdd, period, enable, flag)
    measured = np.array(result["step_ps"][:COMPARE_CYCLES]) * 1e-12
    predicted = loop.step_response(params, band, period, params.vhi, measured.size)
    result["model_error_pct"] = compare.model_error_pct(measured, predicted)
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / cycles:.2f}")
    print(f"initial_error_pct = {result['initial_error_pct']:.2f}")
    for key in ("settle_cycles", "flag_cycle", "phase_error_signed_ps", "phase_error_ps",
                "out_cycles", "power_mw", "model_error_pct"):
        if key in result:
            print(f"{key} = {result[key]:.4g}")
    print(f"flag_held = {result['flag_held']}")
    print(f"locked = {result['locked']}")
    step = max(1, time.size // 4000)
    result.update({"band": band, "time_ns": (time[::step] * 1e9).tolist(),
                   "vctrl_v": vctrl[::step].tolist(), "flag_v": flag[::step].tolist()})
    if result["initial_error_pct"] < 100 * START_ERROR:
        raise spice.SpiceError(f"the loop started only {result['initial_error_pct']:.1f}% of a period "
                               "from lock")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--freq-mhz", type=float, default=667.0)
    parser.add_argument("--full", action="store_true",
                        help="the logic inside the transistor deck, from reset to lock")
    parser.add_argument("--cycles", type=int, default=80, help="reference cycles of a full run")
    parser.add_argument("--band", type=int, default=None, help="preset band of a full run")
    parser.add_argument("--json", type=Path, default=None)
    args = parser.parse_args(argv)

    context = spice.Context("lock_full" if args.full else "lock", args.corner, args.wire_scale)
    period = 1e-6 / args.freq_mhz
    params = model_bench.measure(context.child("model"), 1 / period, search_only=True, lag=True)
    print(f"blocks_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    pole = bias_pole(params, period)
    for key, value in pole.items():
        print(f"{key} = {value:.4g}")
    if args.full:
        band = args.band if args.band is not None else pick_band(params.delay[:, -1], period)
        result = full_run(context, params, period, args.cycles, band)
    else:
        result = two_runs(context, params, period)
    result.update(pole)
    result.update({"corner": context.corner, "period_ns": period * 1e9,
                   "wire_scale": context.values["wire_scale"], "full": args.full})
    for path in [context.workdir / "lock.json"] + ([args.json] if args.json else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))


if __name__ == "__main__":
    main()
