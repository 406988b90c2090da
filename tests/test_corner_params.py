# ==============================================================================
# test_corner_params.py : corner files against their generator
# ==============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import corner_params  # noqa: E402
from model.params import LoopParams, ParamsError  # noqa: E402

CORNERS = ROOT / "model" / "corners"
RECORD = CORNERS / "records" / "tt.json"
OUTPUT = CORNERS / "tt.json"


def record(tmp_path, **changes):
    data = json.loads(RECORD.read_text())
    data.update(changes)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------

def test_committed_typical_file_is_the_generator_output():
    expected = corner_params.text(corner_params.generate(RECORD, OUTPUT))
    assert OUTPUT.read_text() == expected


def test_committed_record_comes_from_the_model_bench():
    params = LoopParams.load(RECORD)
    assert params.corner == "tt" and params.wire_scale == 1.0
    assert "bench/model.py --corner tt --wire-scale 1" in params.generated_by


def test_typical_file_names_its_generator():
    generated_by = LoopParams.load(OUTPUT).generated_by
    assert generated_by == ("python3 tools/corner_params.py model/corners/records/tt.json "
                            "model/corners/tt.json")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_generator_keeps_every_measured_figure(tmp_path):
    output = tmp_path / "tt.json"
    assert corner_params.main([str(RECORD), str(output)]) == 0
    made, source = json.loads(output.read_text()), json.loads(RECORD.read_text())
    assert made.pop("generated_by") != source.pop("generated_by")
    assert made == source


def test_generator_follows_a_changed_record(tmp_path):
    path = record(tmp_path, c_lf=2e-12)
    assert corner_params.generate(path, OUTPUT).c_lf == 2e-12
    assert corner_params.text(corner_params.generate(path, OUTPUT)) != OUTPUT.read_text()


@pytest.mark.parametrize("changes, reason", [
    ({"generated_by": "python3 bench/lock.py --corner tt"}, "not saved"),
    ({"generated_by": ""}, "not saved"),
    ({"wire_scale": 2.0}, "wire scale"),
    ({"vhi": 0.1}, "window"),
])
def test_generator_refuses_a_foreign_or_garbled_record(tmp_path, changes, reason):
    with pytest.raises(ParamsError, match=reason):
        corner_params.generate(record(tmp_path, **changes), OUTPUT)


def test_generator_fails_on_a_missing_record(tmp_path):
    assert corner_params.main([str(tmp_path / "none.json"), str(tmp_path / "tt.json")]) == 1
    assert not (tmp_path / "tt.json").exists()
