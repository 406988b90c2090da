# ==============================================================================
# compare.py : model against transistors on a phase step
# ==============================================================================
import numpy as np

MIN_CYCLES = 8


class CompareError(ValueError):
    pass


def model_error_pct(measured, predicted):
    """Largest difference of two step responses, in % of the initial error.

    Both are per-cycle phase errors from the same start. They are compared
    over the cycles that both hold, and a response shorter than MIN_CYCLES
    or with a zero initial error cannot be judged.
    """
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or predicted.ndim != 1:
        raise CompareError("step responses must be 1-D")
    cycles = min(measured.size, predicted.size)
    if cycles < MIN_CYCLES:
        raise CompareError(f"only {cycles} cycles to compare, {MIN_CYCLES} needed")
    measured, predicted = measured[:cycles], predicted[:cycles]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise CompareError("step response holds a non-finite value")
    initial = abs(measured[0])
    if initial == 0:
        raise CompareError("measured step has no initial error")
    return 100 * float(np.max(np.abs(measured - predicted))) / initial
