# ==============================================================================
# test_spice.py : corner headers and ngspice runs
# ==============================================================================
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phasemult import spice  # noqa: E402

DIVIDER = """\
resistor divider
V1  in  0   {vdd}
R1  in  out {1k*rspread}
R2  out 0   {1k*rspread}
.control
op
let half = v(out)
print half
echo spice_done
.endc
.end
"""


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("corner, wire_scale, expected", [
    ("ss", 2,    {"vdd": 0.665, "temp": 125, "wire_scale": 2, "rspread": 1.2, "cspread": 1.2}),
    ("ff", None, {"vdd": 0.735, "temp": -40, "wire_scale": 1, "rspread": 0.8, "cspread": 0.8}),
])
def test_header_values(fake_pdk, corner, wire_scale, expected):
    values = spice.header_values(spice.header_text(corner, wire_scale))
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("name", ["vdd", "temp", "wire_scale", "rspread", "cspread"])
def test_header_lacking_value(fake_pdk, name):
    lines = spice.header_text("ss", 2).splitlines()
    kept = [line for line in lines
            if not (line.startswith(f".param {name}=") or
                    (name == "temp" and line.startswith(".temp")))]
    assert len(kept) == len(lines) - 1
    with pytest.raises(spice.SpiceError):
        spice.header_values("\n".join(kept))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_card_of_a_written_header(fake_pdk, tmp_path, corner):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text(corner))
    assert spice.model_card(SimpleNamespace(header=header)) == corner


def test_model_card_of_a_signoff_style_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff wire_scale=1\n.include /pdk/asap7/models/ngspice/7nm_FF.pm\n"
                      ".option seed=1\n.temp -40\n")
    assert spice.model_card(SimpleNamespace(header=header)) == "ff"


def test_header_without_a_model_card_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt wire_scale=1\n.include /pdk/nokit/models/nokit_tt.lib\n"
                      ".option seed=1\n.temp 25\n")
    with pytest.raises(spice.SpiceError):
        spice.model_card(SimpleNamespace(header=header))


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

@pytest.fixture
def context_at(tmp_path, monkeypatch):
    """A context that sees no project cells and writes only under tmp_path."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "CELLS", tmp_path / "cells")

    def make(corner):
        context = spice.Context("unit", corner)
        context.workdir = tmp_path / "run"
        return context
    return make


@pytest.mark.parametrize("corner, half", [("tt", 0.35), ("ss", 0.3325)])
def test_divider_figure(context_at, corner, half):
    text, figures = spice.run(context_at(corner), "divider", DIVIDER, kit=())
    assert figures["half"] == pytest.approx(half, abs=1e-6)


def test_ngspice_error_raises(context_at):
    body = DIVIDER.replace("R2  out 0   {1k*rspread}",
                           "N1  out in 0 0 no_such_model nfin=2")
    with pytest.raises(spice.SpiceError):
        spice.run(context_at("tt"), "unknown_model", body, kit=())


def test_missing_end_marker_raises(context_at):
    body = DIVIDER.replace("echo spice_done\n", "")
    with pytest.raises(spice.SpiceError, match="end marker"):
        spice.run(context_at("tt"), "no_marker", body, kit=())


def test_control_error_raises(context_at):
    # ngspice exits 0 after an error inside .control, so only the log shows it.
    body = DIVIDER.replace("let half = v(out)", "let half = no_such_vector + 1")
    with pytest.raises(spice.SpiceError, match="invalid"):
        spice.run(context_at("tt"), "control_error", body, kit=())


def test_retry_note_names_the_log_and_both_settings(tmp_path):
    class Folder:
        workdir = tmp_path

    note = spice.retry_note(Folder(), "step", spice.setting_text("trap", 3e-12, True),
                            spice.setting_text("trap", 2e-12, True))
    assert note == (f"note: step: the run with trap at 3 ps and KLU did not finish, see "
                    f"{tmp_path / 'step.log'}; again with trap at 2 ps and KLU")
    assert not spice.FAILURE.search(note)


def fake_runs(monkeypatch, failures):
    """spice.run that fails with the given message for each name in failures."""
    calls = []

    def run(context, name, body, **options):
        calls.append((name, body, options))
        if name in failures:
            raise spice.SpiceError(f"{name}: {failures[name]}")
        return "", {}

    monkeypatch.setattr(spice, "run", run)
    return calls


TRIES = [("step", "deck 1", "trap at 3 ps"), ("step_retry1", "deck 2", "trap at 2 ps"),
         ("step_retry2", "deck 3", "gear at 2 ps")]


def test_run_tries_stops_at_the_first_run_that_finishes(monkeypatch, tmp_path, capsys):
    class Folder:
        workdir = tmp_path

    calls = fake_runs(monkeypatch, {"step": "doAnalyses: TRAN:  Timestep too small"})
    assert spice.run_tries(Folder(), TRIES, timeout=5) == "step_retry1"
    assert [(name, body) for name, body, _ in calls] == [("step", "deck 1"),
                                                         ("step_retry1", "deck 2")]
    assert calls[1][2] == {"timeout": 5}
    note = capsys.readouterr().err
    assert "trap at 3 ps did not finish" in note and "again with trap at 2 ps" in note
    assert "Timestep" not in note


def test_run_tries_raises_the_last_failure(monkeypatch, tmp_path):
    class Folder:
        workdir = tmp_path

    fake_runs(monkeypatch, {name: "aborted" for name, _, _ in TRIES})
    with pytest.raises(spice.SpiceError, match="step_retry2"):
        spice.run_tries(Folder(), TRIES)


def test_run_tries_raises_a_failure_that_no_retry_can_mend(monkeypatch, tmp_path):
    class Folder:
        workdir = tmp_path

    calls = fake_runs(monkeypatch, {"step": "the stop condition was never met"})
    with pytest.raises(spice.SpiceError, match="stop condition"):
        spice.run_tries(Folder(), TRIES, again=spice.stopped_on_step)
    assert len(calls) == 1


# ------------------------------------------------------------------------------
# Binary raw files
# ------------------------------------------------------------------------------

RAW_NAMES = ("time", "v(a)", "v(xline.xstage0.mid)")
RAW_VALUES = np.array([[0.0, 0.1, 0.7],
                       [1e-12, 0.2, 0.6],
                       [3e-12, 0.3, 0.5],
                       [4e-12, 0.4, 0.45]])


def raw_file(path, values=RAW_VALUES, flags="real", marker="Binary:\n", trim=0):
    """A raw file as ngspice writes one with 'write', values point by point."""
    kinds = ["time"] + ["voltage"] * (len(RAW_NAMES) - 1)
    lines = ["Title: * raw test",
             "Date: Tue Dec 22 13:29:33  2026",
             "Plotname: Transient Analysis",
             f"Flags: {flags}",
             f"No. Variables: {len(RAW_NAMES)}",
             f"No. Points: {len(values)}",
             "Variables:",
             *(f"\t{index}\t{name}\t{kind}"
               for index, (name, kind) in enumerate(zip(RAW_NAMES, kinds)))]
    body = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n" + marker).encode() + body[:len(body) - trim])
    return path


def test_read_raw_gives_one_row_a_time_point(tmp_path):
    names, values = spice.read_raw(raw_file(tmp_path / "snapshot.raw"))
    assert names == list(RAW_NAMES)
    assert values.shape == (4, 3)
    assert values[2].tolist() == [3e-12, 0.3, 0.5]
    assert values[:, 1].tolist() == [0.1, 0.2, 0.3, 0.4]


@pytest.mark.parametrize("change", [{"trim": 8}, {"trim": 1}, {"flags": "complex"},
                                    {"marker": "Values:\n"}])
def test_garbled_raw_file_fails(tmp_path, change):
    with pytest.raises(spice.SpiceError):
        spice.read_raw(raw_file(tmp_path / "snapshot.raw", **change))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_raw_file_with_a_non_finite_value_fails(tmp_path, bad):
    values = RAW_VALUES.copy()
    values[1, 2] = bad
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_raw(raw_file(tmp_path / "snapshot.raw", values))


def test_spiceinit_is_written_whole_and_kept_when_unchanged(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path / "pdk")
    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert text.splitlines() == ["set num_threads=1",
                                 f"osdi {tmp_path / 'pdk' / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}"]
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode
    assert sorted(p.name for p in tmp_path.iterdir() if p.name.startswith(".spiceinit")) == [".spiceinit"]


def test_a_stale_spiceinit_is_replaced(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path / "pdk")
    (tmp_path / ".spiceinit").write_text("osdi /elsewhere/nokit.osdi\n")
    spice.write_spiceinit(tmp_path)
    assert "nokit" not in (tmp_path / ".spiceinit").read_text()
