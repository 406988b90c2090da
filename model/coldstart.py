# ==============================================================================
# coldstart.py : reset to lock flag with band search
# ==============================================================================
from collections import deque

from . import sampler, timing
from .loop import Loop
from .params import BANDS


class ColdStartError(RuntimeError):
    pass


def search_band(params, period, duty=0.5):
    """Band 0 upward at vhi; keep the band below the first that reads long.

    Returns the kept band and the number of probes. Band 0 reading long is a
    calibration failure, and a reference slower than every band keeps band 7.
    """
    for band in range(BANDS):
        word = sampler.sampler_word(params.line_delay(params.vhi, band), period, duty)
        if not sampler.reads_short(word):
            if band == 0:
                raise ColdStartError("band 0 reads long at vhi: the reference is too fast for every band")
            return band - 1, band + 1
    return BANDS - 1, BANDS


def lock_cycles(params, band, period, duty, constants):
    """Cycles from PFD release to the lock flag.

    The word reaches the lock counter through SYNC_STAGES flip-flops, and a
    word that reads two runs or a long line for UNLOCK_CYCLES ends the
    attempt, as it does in the logic.
    """
    loop = Loop(params, band, period, duty)
    loop.vctrl = params.vhi
    pipeline = deque([0] * constants["SYNC_STAGES"])
    run = false_run = 0
    for cycle in range(constants["LOCK_TIMEOUT_CYCLES"]):
        pipeline.append(loop.step(False, True)["q"])
        word = pipeline.popleft()
        run = run + 1 if sampler.in_window(word) else 0
        false_lock = sampler.two_runs(word) or sampler.reads_long(word)
        false_run = false_run + 1 if false_lock else 0
        if run >= constants["LOCK_CYCLES"]:
            return cycle + 1
        if false_run >= constants["UNLOCK_CYCLES"]:
            raise ColdStartError(f"band {band}: false lock seen after {cycle + 1} cycles")
    raise ColdStartError(f"band {band}: no lock within {constants['LOCK_TIMEOUT_CYCLES']} cycles")


def cold_start_cycles(params, period, duty=0.5, constants=None):
    """Reference cycles spent in each phase of the start-up sequence."""
    constants = constants or timing.constants()
    band, probes = search_band(params, period, duty)
    phases = {"reset": 1,
              "bias": constants["BIAS_SETTLE_CYCLES"],
              "search": probes * (constants["PROBE_SETTLE_CYCLES"] + constants["PROBE_VOTE_CYCLES"]),
              "preset": constants["PROBE_SETTLE_CYCLES"],
              "locking": lock_cycles(params, band, period, duty, constants)}
    return band, phases


def cold_start(params, period, duty=0.5, constants=None):
    """Seconds from reset to the lock flag."""
    _, phases = cold_start_cycles(params, period, duty, constants)
    return sum(phases.values()) * period
