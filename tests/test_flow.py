# ==============================================================================
# test_flow.py : report parsers of the flow bench
# ==============================================================================
import json

import pytest

from benches import load

flow = load("flow")

SLACK = """time_unit ps
slow   setup 534.740
slow   hold  62.151
fast   setup 725.683
fast   hold  16.322
"""

METRICS = {
    "finish__timing__setup__ws": 534.74,
    "finish__timing__hold__ws": 16.3225,
    "finish__design__instance__count__stdcell": 765,
    "finish__design__instance__area__stdcell": 84.7827,
    "finish__design__instance__utilization": 0.4766,
    "finish__design__core__area": 177.891,
}

DRC = """violation type: Metal Spacing
	srcs: net:_398_ net:VSS
	bbox = (7.9200, 7.5870) - (7.9380, 7.5940) on Layer M1
violation type: Short
	srcs: net:_0412_ net:band[1]
	bbox = (4.2120, 7.0200) - (4.2300, 7.0380) on Layer M2
"""

def slack_text(values, unit="ps"):
    lines = [f"time_unit {unit}"]
    lines += [f"{corner} {check} {value}" for (corner, check), value in values.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

def test_corner_slack_in_ns():
    slack = flow.corner_slack(SLACK)
    assert slack[("slow", "setup")] == pytest.approx(0.53474)
    assert slack[("fast", "hold")] == pytest.approx(0.016322)
    assert flow.worst_slack(slack, "setup") == pytest.approx(0.53474)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.016322)


def test_corner_slack_takes_the_unit():
    slack = flow.corner_slack(SLACK.replace("time_unit ps", "time_unit ns"))
    assert slack[("slow", "setup")] == pytest.approx(534.74)


def test_negative_slack_keeps_its_sign():
    text = SLACK.replace("fast   hold  16.322", "fast   hold  -16.322")
    text = text.replace("slow   setup 534.740", "slow   setup -2.5")
    slack = flow.corner_slack(text)
    assert flow.worst_slack(slack, "hold") == pytest.approx(-0.016322)
    assert flow.worst_slack(slack, "setup") == pytest.approx(-0.0025)


@pytest.mark.parametrize("slow, fast", [(120.0, 80.0), (80.0, 120.0)])
def test_worst_of_two_corners_in_both_orders(slow, fast):
    values = {("slow", "setup"): slow, ("slow", "hold"): fast,
              ("fast", "setup"): fast, ("fast", "hold"): slow}
    slack = flow.corner_slack(slack_text(values))
    assert flow.worst_slack(slack, "setup") == pytest.approx(0.080)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.080)


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("time_unit ps\n", ""),
    SLACK.replace("time_unit ps", "time_unit fs"),
    SLACK.replace("fast   hold  16.322\n", ""),
    SLACK.replace("16.322", "abc"),
    SLACK.replace("16.322", "nan"),
    SLACK.replace("16.322", "16.322 ps"),
    SLACK.replace("fast   hold", "fast   recovery"),
    SLACK + "fast   hold  20.0\n",
    "worst slack max 534.74\n",
])
def test_garbled_or_partial_slack_report_fails(text):
    with pytest.raises(ValueError):
        flow.corner_slack(text)


# ------------------------------------------------------------------------------
# Final metrics
# ------------------------------------------------------------------------------

def test_final_metrics():
    metrics = flow.finish_metrics(json.dumps(METRICS))
    assert metrics["cells"] == 765
    assert metrics["utilisation"] == pytest.approx(0.4766)
    flow.check_agreement(flow.corner_slack(SLACK), metrics)


@pytest.mark.parametrize("name", sorted(METRICS))
def test_final_metrics_missing_a_figure_fail(name):
    metrics = {key: value for key, value in METRICS.items() if key != name}
    with pytest.raises(ValueError):
        flow.finish_metrics(json.dumps(metrics))
    metrics[name] = "534.74"
    with pytest.raises(ValueError):
        flow.finish_metrics(json.dumps(metrics))


def test_garbled_final_metrics_fail():
    with pytest.raises(ValueError):
        flow.finish_metrics('{"finish__timing__setup__ws": 5')


@pytest.mark.parametrize("name", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_corner_report_disagreeing_with_final_report_fails(name):
    metrics = flow.finish_metrics(json.dumps(dict(METRICS, **{name: -METRICS[name]})))
    with pytest.raises(ValueError):
        flow.check_agreement(flow.corner_slack(SLACK), metrics)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def route_json(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 129,
                       "detailedroute__route__drc_errors": count})


def test_drc_report_counts_violations():
    assert flow.drc_count(DRC) == 2
    assert flow.drc_count("") == 0


def test_route_violations_agree_with_the_drc_report():
    assert flow.route_violations(route_json(2), DRC) == 2
    assert flow.route_violations(route_json(0), "") == 0


@pytest.mark.parametrize("metrics, report", [
    (route_json(0), DRC),
    (route_json(3), DRC),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 129}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    ("{", ""),
    (route_json(2), DRC + "Error: report cut short\n"),
])
def test_missing_or_disagreeing_route_figures_fail(metrics, report):
    with pytest.raises(ValueError):
        flow.route_violations(metrics, report)


# ------------------------------------------------------------------------------
# Reports of a run
# ------------------------------------------------------------------------------

def write_run(orfs, drop=None):
    reports = orfs / "reports" / flow.DESIGN
    logs = orfs / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {reports / "6_corner_slack.rpt": SLACK,
             reports / "5_route_drc.rpt": "",
             logs / "6_report.json": json.dumps(METRICS),
             logs / "5_2_route.json": route_json(0)}
    for path, text in files.items():
        if path.name != drop:
            path.write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    slack, metrics, violations = flow.figures(tmp_path)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.016322)
    assert metrics["area_um2"] == pytest.approx(84.7827)
    assert violations == 0


@pytest.mark.parametrize("drop", ["6_corner_slack.rpt", "5_route_drc.rpt",
                                  "6_report.json", "5_2_route.json"])
def test_run_missing_a_report_fails(tmp_path, drop):
    write_run(tmp_path, drop)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("script", ["exit 3\n", "true\n"])
def test_bench_prints_no_figure_when_the_flow_fails(tmp_path, monkeypatch, capsys, script):
    stand_in = tmp_path / "run.sh"
    stand_in.write_text(script)
    monkeypatch.setattr(flow, "SCRIPT", stand_in)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out
