# ==============================================================================
# test_line_first_edge.py : start of the first-edge operating point
# ==============================================================================
import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "bench"
spec = importlib.util.spec_from_file_location("line_bench_first", BENCH / "line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)


def test_no_stored_solution_starts_from_zero():
    assert line.nearest_start({}, 3, 0.2) is None


def test_same_band_comes_first():
    solutions = {(2, 0.33): "band 2 high", (3, 0.20): "band 3 low"}
    assert line.nearest_start(solutions, 3, 0.33) == "band 3 low"
    assert line.nearest_start(solutions, 2, 0.20) == "band 2 high"


def test_nearest_vctrl_within_the_band_in_either_order():
    low_first = {(4, 0.20): "low", (4, 0.33): "high"}
    high_first = {(4, 0.33): "high", (4, 0.20): "low"}
    for solutions in (low_first, high_first):
        assert line.nearest_start(solutions, 4, 0.30) == "high"
        assert line.nearest_start(solutions, 4, 0.22) == "low"


def test_nearest_band_when_the_band_has_no_solution():
    solutions = {(0, 0.33): "band 0", (5, 0.33): "band 5"}
    assert line.nearest_start(solutions, 4, 0.20) == "band 5"
    assert line.nearest_start(solutions, 1, 0.20) == "band 0"
