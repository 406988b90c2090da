# ==============================================================================
# test_crossings.py : crossing headers, figures and row judging
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings")

BOTH = {"name": "pump_match_vlo", "figure": "pump.mismatch_vlo_pct", "min": -1.5, "max": 1.5}
LOW = {"name": "band_overlap", "figure": "line.overlap_min_pct", "min": 10}
HIGH = {"name": "pfd_overlap", "figure": "pfd.overlap_ps", "max": 110}


# ------------------------------------------------------------------------------
# Header and environment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, model, values", [
    ("ss_cold", "7nm_SS.pm", (".temp -40", ".param vdd=0.665", ".param rspread=1.2",
                              ".param cspread=1.2")),
    ("ff_hot", "7nm_FF.pm", (".temp 125", ".param vdd=0.665", ".param rspread=0.8",
                             ".param cspread=0.8")),
    ("ff_slow_rc", "7nm_FF.pm", (".temp -40", ".param vdd=0.735", ".param rspread=1.2",
                                 ".param cspread=1.2")),
    ("ss_fast_rc", "7nm_SS.pm", (".temp 125", ".param vdd=0.665", ".param rspread=0.8",
                                 ".param cspread=0.8")),
])
def test_header_holds_every_value(name, model, values):
    text = crossings.header_text(name, pdk="/kit")
    lines = text.splitlines()
    assert lines[0] == f"* {name} wire_scale=2"
    assert lines[1] == f".include /kit/asap7/models/ngspice/{model}"
    assert ".option seed=1" in lines
    assert ".param wire_scale=2" in lines
    for value in values:
        assert value in lines
    assert len(lines) == 8


def test_header_reads_back(tmp_path):
    from phasemult import spice
    values = spice.header_values(crossings.header_text("ff_slow_rc", pdk=tmp_path))
    assert values == {"temp": -40, "vdd": 0.735, "wire_scale": 2, "rspread": 1.2,
                      "cspread": 1.2}


def test_every_bench_has_a_time_limit():
    limits = crossings.bench_minutes()
    for bench in crossings.BENCHES:
        assert bench in limits or bench in crossings.OWN_MINUTES


def test_environment_names_the_crossing(tmp_path):
    env = crossings.environment("ss_fast_rc", tmp_path)
    assert env["SIGNOFF_CORNER"] == "ss_fast_rc"
    assert env["SIGNOFF_PROCESS"] == "ss"
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert env["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert env["SIGNOFF_DIR"] == str(tmp_path)
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == ("0.665", "125")
    assert (env["SIGNOFF_RSPREAD"], env["SIGNOFF_CSPREAD"]) == ("0.8", "0.8")


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row, value, status", [
    (LOW, 10.5, "met"), (LOW, 9.5, "missed"),
    (HIGH, 105, "met"), (HIGH, 115, "missed"),
    (BOTH, 1.4, "met"), (BOTH, -1.4, "met"), (BOTH, 1.6, "missed"), (BOTH, -1.6, "missed"),
])
def test_judge_single_value(row, value, status):
    result = crossings.judge([value], row)
    assert result["value"] == value
    assert result["status"] == status


@pytest.mark.parametrize("row, values, worst", [
    (LOW, [12.0, 9.0], 9.0), (LOW, [9.0, 12.0], 9.0),
    (HIGH, [90.0, 120.0], 120.0), (HIGH, [120.0, 90.0], 120.0),
    (BOTH, [0.2, -1.7], -1.7), (BOTH, [-1.7, 0.2], -1.7),
    (BOTH, [1.2, -0.3], 1.2), (BOTH, [-0.3, 1.2], 1.2),
])
def test_judge_picks_worst_in_either_order(row, values, worst):
    assert crossings.judge(values, row)["value"] == worst


def test_judge_missing_figure_fails():
    result = crossings.judge([], LOW)
    assert result["status"] == "failed"
    assert result["value"] is None


def test_row_without_limit_is_an_error():
    with pytest.raises(crossings.CrossingError):
        crossings.judge([1.0], {"name": "loose", "figure": "pump.x"})


def test_limit_text():
    assert crossings.limit_text({**BOTH, "unit": "%"}) == ">= -1.5 and <= 1.5 %"
    assert crossings.limit_text(HIGH) == "<= 110"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_parse_figures_keeps_every_value():
    text = "bw_mhz = 9.2\n\nnote: CPU 12 s for the kicks\nbw_mhz = 41.5\ncpu_s = 285.4\n"
    figures = crossings.parse_figures(text)
    assert figures == {"bw_mhz": [9.2, 41.5], "cpu_s": [285.4]}


@pytest.mark.parametrize("text", [
    "",
    "bw_mhz = 9.2\nmodel bench failed\n",
    "bw_mhz = 9.2.1\n",
    "bw_mhz = nan\n",
    "bw_mhz =\n",
    "note: only a note\n",
])
def test_parse_figures_refuses_garbled_output(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text)


ROWS = {"band_overlap": LOW, "fref_max": {"name": "fref_max", "figure": "line.fmax_mhz",
                                         "min": 667, "at": {"wire_scale": [1, 2]}},
        "elsewhere": {"name": "elsewhere", "figure": "line.fmin_mhz", "max": 400,
                      "at": {"wire_scale": [1]}}}


def test_entries_of_a_run():
    figures = {"overlap_min_pct": [12.0], "fmax_mhz": [600.0], "fmin_mhz": [300.0]}
    entries = {entry["figure"]: entry
               for entry in crossings.table_entries("ss_cold", "line", figures, ROWS)}
    assert entries["overlap_min_pct"]["status"] == "met"
    assert entries["fmax_mhz"]["status"] == "missed"
    assert entries["fmin_mhz"]["status"] == "no row"


def test_entries_of_a_run_lacking_a_figure():
    entries = crossings.table_entries("ss_cold", "line", {"fmax_mhz": [700.0]}, ROWS)
    status = {entry["row"]: entry["status"] for entry in entries}
    assert status == {"band_overlap": "failed", "fref_max": "met"}


def test_entries_of_a_failed_run():
    entries = crossings.table_entries("ff_hot", "line", {}, ROWS, failure="exit 1")
    assert {entry["status"] for entry in entries} == {"failed"}
    assert {entry["row"] for entry in entries} == {"band_overlap", "fref_max"}
    lone = crossings.table_entries("ff_hot", "pfd", {}, ROWS, failure="exit 1")
    assert [entry["status"] for entry in lone] == ["failed"]


def test_model_bench_shows_the_lock_point_bandwidth():
    figures = crossings.parse_figures("bw_mhz = 12.5\nbw_mhz = 14.0\nbw_lock_mhz = 15.2\n"
                                      "g = 0.13\n")
    entries = {entry["figure"]: entry for entry in crossings.table_entries(
        "ss_cold", "model", figures, crossings.load_rows())}
    assert entries["bw_mhz"]["row"] == "loop_bandwidth"
    assert entries["bw_mhz"]["value"] == 12.5
    assert entries["bw_lock_mhz"]["status"] == "no row"
    assert entries["bw_lock_mhz"]["value"] == 15.2


def test_alias_rows():
    rows = crossings.load_rows()
    found = {(short, row["name"]) for short, row in crossings.rows_for("refdet", rows)}
    assert found == {("detect_ns", "refloss_detect")}
    found = {(short, row["name"]) for short, row in crossings.rows_for("comb", rows)}
    assert found == {("duty_pct", "duty_cycle")}
    found = {(short, row["name"]) for short, row in crossings.rows_for("line_periodic", rows)}
    assert found == {("fmin_mhz", "fref_min"), ("fmax_mhz", "fref_max"),
                     ("overlap_min_pct", "band_overlap")}


# ------------------------------------------------------------------------------
# Detector alone
# ------------------------------------------------------------------------------

def detector_waves(stop_level, trip=20e-9):
    """Reference at 400 MHz for six periods, ref_lost from high to low and back trip later.

    A reference stopped high rises once more at the stop, and that edge is the last.
    """
    vdd = 0.7
    time = np.arange(0, 40e-9, 5e-12)
    phase = (time - 2e-9) % 2.5e-9
    running = (time >= 2e-9) & (time < 17e-9)
    ref = np.where(running & (phase < 0.75e-9), vdd, 0.0)
    if stop_level:
        ref = np.where(time >= 17e-9, vdd, ref)
    last = 17e-9 if stop_level else 2e-9 + 5 * 2.5e-9
    lost = np.where((time > 2.3e-9) & (time < last + trip), 0.0, vdd)
    timer = np.where(running, 0.05 + 0.01 * phase / 2.5e-9, 0.0)
    return time, ref, lost, timer, vdd, last


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("trip", [12e-9, 20e-9])
def test_detection_time(level, trip):
    time, ref, lost, timer, vdd, last = detector_waves(level, trip)
    result = crossings.detection(time, ref, lost, timer, vdd)
    assert result["detect_ns"] == pytest.approx(trip * 1e9, abs=0.02)
    assert result["timer_peak_mv"] == pytest.approx(60, abs=0.5)


def test_detection_refuses_a_false_trip():
    time, ref, lost, timer, vdd, last = detector_waves(0)
    lost = np.where((time > 8e-9) & (time < 9e-9), vdd, lost)
    with pytest.raises(crossings.measure.MeasureError):
        crossings.detection(time, ref, lost, timer, vdd)


def test_detection_refuses_a_detector_that_never_trips():
    time, ref, lost, timer, vdd, last = detector_waves(0)
    lost = np.where(time > 2.3e-9, 0.0, vdd)
    with pytest.raises(crossings.measure.MeasureError):
        crossings.detection(time, ref, lost, timer, vdd)


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    """A crossing run of a one-line Python bench in a temporary folder."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings, "OUT", tmp_path / "crossings")
    monkeypatch.setattr(crossings, "bench_minutes", lambda: {})
    monkeypatch.setitem(crossings.OWN_MINUTES, "fake", 0.02)

    def run(code):
        monkeypatch.setitem(crossings.BENCHES, "fake", [sys.executable, "-c", code])
        return crossings.run_bench("ss_cold", "fake", {}, "* no cells\n")
    return run


def test_run_reads_figures_and_environment(fake_bench):
    entries = fake_bench("import os; print('corner_ok =', int(os.environ['SIGNOFF_CORNER'] "
                         "== 'ss_cold'))")
    assert [(entry["figure"], entry["value"], entry["status"]) for entry in entries] == \
        [("corner_ok", 1.0, "no row")]
    assert entries[0]["cpu_s"] is not None


@pytest.mark.parametrize("code", [
    "import sys; print('gain = 3'); sys.exit(1)",
    "print('gain = three')",
    "pass",
    "import time; time.sleep(30)",
])
def test_run_that_fails_is_failed(fake_bench, code):
    entries = fake_bench(code)
    assert [entry["status"] for entry in entries] == ["failed"]


def test_record_replaces_only_the_same_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)

    def entry(crossing, bench, value):
        return {"crossing": crossing, "bench": bench, "figure": "gain", "row": "",
                "value": value, "values": [value], "limit": "", "status": "no row",
                "note": "", "cpu_s": 1.0, "run": "abc1234", "time": "now"}
    crossings.record([entry("ss_cold", "pump", 1.0)], ("ss_cold", "pump"))
    crossings.record([entry("ff_hot", "pump", 2.0)], ("ff_hot", "pump"))
    crossings.record([entry("ss_cold", "pump", 3.0)], ("ss_cold", "pump"))
    table = crossings.json.loads((tmp_path / "crossings.json").read_text())
    assert [(row["crossing"], row["value"]) for row in table] == [("ss_cold", 3.0),
                                                                  ("ff_hot", 2.0)]
    assert "| ff_hot | pump | gain |" in (tmp_path / "crossings.md").read_text()


# ------------------------------------------------------------------------------
# Kept crossings
# ------------------------------------------------------------------------------

@pytest.fixture
def kept_benches(tmp_path, monkeypatch):
    """Fake line and model benches for the kept crossings, run under a signoff-like folder."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "cells.spice"
    cells.write_text("* planted cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(crossings, "bench_minutes", lambda: {"line": 0.05, "model": 0.05})

    def set_benches(line_code, model_code):
        monkeypatch.setitem(crossings.BENCHES, "line", [sys.executable, "-c", line_code])
        monkeypatch.setitem(crossings.BENCHES, "model", [sys.executable, "-c", model_code])
    return set_benches


LINE_OK = "print('fmin_mhz = 191.1'); print('fmax_mhz = 877.3'); print('overlap_min_pct = 12.5')"
MODEL_OK = ("print('bw_mhz = 31.25'); print('bw_mhz = 11.5'); print('cold_start_us = 1.2'); "
            "print('g = 0.2'); print('bw_seeds_mhz = 24.5'); print('bw_seeds_mhz = 38.5'); "
            "print('bw_seeds_mhz = 9.5'); print('bw_seeds_mhz = 14.25')")


def test_kept_prints_each_crossing_figure_in_order(kept_benches, capsys, tmp_path):
    kept_benches(LINE_OK, MODEL_OK)
    tasks = (("ss_cold", "line"), ("ff_hot", "model"))
    assert crossings.kept(tasks) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:9] == ["fmin_mhz = 191.1", "fmax_mhz = 877.3", "overlap_min_pct = 12.5",
                         "bw_mhz = 31.25", "bw_mhz = 11.5", "bw_seeds_mhz = 24.5",
                         "bw_seeds_mhz = 38.5", "bw_seeds_mhz = 9.5", "bw_seeds_mhz = 14.25"]
    assert lines[9].startswith("cpu_s = ")
    assert len(lines) == 10
    folder = tmp_path / "run" / "ss_cold" / "line"
    assert (folder / "cells.spice").read_text() == "* planted cells\n"
    assert "* ss_cold " in (folder / "header.spice").read_text()
    assert "* ff_hot " in (tmp_path / "run" / "ff_hot" / "model" / "header.spice").read_text()


def test_kept_crossings_are_crossings_with_figures():
    assert crossings.KEPT
    for crossing, bench in crossings.KEPT:
        assert crossing in crossings.CROSSINGS
        assert bench in crossings.KEPT_FIGURES and bench in crossings.BENCHES


@pytest.mark.parametrize("line_code, model_code", [
    (LINE_OK, "import sys; print('bw_mhz = 20'); sys.exit(1)"),
    ("print('fmin_mhz = 191.1'); print('fmax_mhz = 877.3')", MODEL_OK),
    (LINE_OK, "print('bw_mhz = fast')"),
    (LINE_OK, "print('bw_mhz = 31.25'); print('bw_mhz = 11.5')"),
    ("import time; time.sleep(30)", MODEL_OK),
])
def test_kept_crossing_that_fails_fails(kept_benches, line_code, model_code):
    kept_benches(line_code, model_code)
    with pytest.raises(crossings.CrossingError):
        crossings.kept((("ss_cold", "line"), ("ff_hot", "model")))
