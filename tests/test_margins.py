# ==============================================================================
# test_margins.py : wire-load margin report
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import margins  # noqa: E402

UPPER = {"name": "jitter", "max": 4, "unit": "ps"}
LOWER = {"name": "range", "min": 667, "unit": "MHz"}
BOTH = {"name": "duty", "min": 47, "max": 53, "unit": "%"}
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# Margins

def test_margin_of_each_kind():
    assert margins.margin(3.0, UPPER) == pytest.approx(1.0)
    assert margins.margin(700, LOWER) == pytest.approx(33)
    assert margins.margin(48.0, BOTH) == pytest.approx(1.0)
    assert margins.margin(52.5, BOTH) == pytest.approx(0.5)
    assert margins.margin(5.0, UPPER) == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    assert margins.worst([49.0, 52.5, 47.8][::order], BOTH) == 52.5
    assert margins.worst([1.0, 3.5][::order], UPPER) == 3.5
    assert margins.worst([800, 700][::order], LOWER) == 700


def test_row_without_limit_fails():
    with pytest.raises(margins.MarginError):
        margins.margin(1.0, {"name": "bare"})


# Report

def test_shrink_over_a_third_is_marked(tmp_path):
    path = write(tmp_path, ["jitter,tt wire_scale=1,2.0,ps,schematic",
                            "jitter,ss wire_scale=1,2.5,ps,schematic",
                            "jitter,tt wire_scale=2,2.9,ps,schematic",
                            "duty,tt wire_scale=1,50.5,%,schematic",
                            "duty,tt wire_scale=2,50.8,%,schematic"])
    entries = {entry["name"]: entry for entry in
               margins.report(margins.values(path), {"jitter": UPPER, "duty": BOTH})}
    jitter = entries["jitter"]
    assert (jitter["worst1"], jitter["worst2"]) == (2.5, 2.9)
    assert jitter["margin1"] == pytest.approx(1.5)
    assert jitter["moved"] == pytest.approx(-0.4)
    assert jitter["explain"] is False
    assert entries["duty"]["shrink"] == pytest.approx(0.3 / 2.5)
    assert entries["duty"]["explain"] is False

    path = write(tmp_path, ["jitter,tt wire_scale=1,2.0,ps,schematic",
                            "jitter,tt wire_scale=2,3.4,ps,schematic"])
    entry, = margins.report(margins.values(path), {"jitter": UPPER})
    assert entry["explain"] is True


def test_row_at_one_scale_is_left_out(tmp_path):
    path = write(tmp_path, ["jitter,tt,2.0,ps,schematic",
                            "duty,tt wire_scale=1,50.5,%,schematic"])
    assert margins.report(margins.values(path), {"jitter": UPPER, "duty": BOTH}) == []


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["jitter,tt wire_scale=1,two,ps,schematic"])
    with pytest.raises(margins.MarginError):
        margins.values(path)
    path = write(tmp_path, ["jitter,tt wire_scale=1,nan,ps,schematic"])
    with pytest.raises(margins.MarginError):
        margins.values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\njitter,2\n")
    with pytest.raises(margins.MarginError):
        margins.values(path)


def test_block_replaced_once():
    text = f"head\n{margins.BEGIN}\nold\n{margins.END}\ntail\n"
    assert margins.replace_block(text, "new") == "head\nnew\ntail\n"
    with pytest.raises(margins.MarginError):
        margins.replace_block("no markers", "new")


def test_rows_of_the_configuration_hold_the_locked_rows():
    spec = margins.rows()
    assert spec["random_jitter"]["max"] == 4
    assert "pump_match_vlo" in spec
