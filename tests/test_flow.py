# ============================================================================
# tests/test_flow.py    readers of the encoder flow's reports
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

def test_corner_slacks_known():
    slacks = flow.read_corner_slacks(case("flow_slack.rpt"))
    assert slacks == {
        ("slow", "setup"): 0.5673,
        ("slow", "hold"): 6.5853,
        ("fast", "setup"): 3.0513,
        ("fast", "hold"): 5.5397,
    }
    assert flow.worst_slack(slacks, "setup") == 0.5673
    assert flow.worst_slack(slacks, "hold") == 5.5397


def test_corner_slacks_other_way_round():
    # worst setup now at fast and worst hold at slow, groups listed in reverse
    slacks = flow.read_corner_slacks(case("flow_slack_swapped.rpt"))
    assert slacks[("slow", "setup")] == 3.0513
    assert flow.worst_slack(slacks, "setup") == -1.25
    assert flow.worst_slack(slacks, "hold") == -0.25


@pytest.mark.parametrize("slow, fast", [(1.0, 2.0), (2.0, 1.0), (-0.5, 0.25), (0.25, -0.5)])
def test_worst_of_two_corners(slow, fast):
    slacks = {("slow", "setup"): slow, ("fast", "setup"): fast}
    assert flow.worst_slack(slacks, "setup") == min(slow, fast)


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slack({("slow", "setup"): 1.0}, "setup")
    with pytest.raises(FlowError):
        flow.worst_slack({}, "hold")


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_fast_missing.rpt"])
def test_garbled_slack_report_fails(name):
    with pytest.raises(FlowError):
        flow.read_corner_slacks(case(name))


@pytest.mark.parametrize("text", [
    "stop 1.0\n",
    "corner slow setup\nstop 0.5x\n",
    "corner slow setup\nstop nan\n",
    "corner slow slack\nstop 1.0\n",
    "corner slow setup\nstop 1.0\ncorner slow setup\nstop 2.0\n",
])
def test_unparsed_slack_lines_fail(text):
    with pytest.raises(FlowError):
        flow.read_corner_slacks(text)


# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

def test_slack_agrees_with_metric():
    metrics = flow.read_json(CASES / "flow_report.json")
    assert flow.agree_with_metric(0.5673, metrics, "finish__timing__setup__ws") == 0.5673
    with pytest.raises(FlowError):
        flow.agree_with_metric(-0.5673, metrics, "finish__timing__setup__ws")
    with pytest.raises(FlowError):
        flow.agree_with_metric(0.5673, metrics, "finish__timing__setup__wns")


@pytest.mark.parametrize("value", [None, "0.5", True, float("nan"), [0.5]])
def test_metric_not_a_number_fails(value):
    with pytest.raises(FlowError):
        flow.read_metric({"finish__timing__hold__ws": value}, "finish__timing__hold__ws")


def test_garbled_metrics_file_fails(tmp_path):
    broken = tmp_path / "6_report.json"
    broken.write_text(case("flow_report.json")[:-20])
    with pytest.raises(FlowError):
        flow.read_json(broken)
    with pytest.raises(FlowError):
        flow.read_json(tmp_path / "missing.json")


# ----------------------------------------------------------------------------
# Router and antenna violations
# ----------------------------------------------------------------------------

def test_drc_report_count():
    assert flow.count_drc_violations(case("flow_route_drc.rpt")) == 3
    assert flow.count_drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.count_drc_violations(case("flow_route_drc_garbled.rpt"))
    with pytest.raises(FlowError):
        flow.count_drc_violations("3 violations\n")


def test_route_violations_add_antenna_nets():
    metrics = flow.read_json(CASES / "flow_route.json")
    assert flow.route_violations(case("flow_route_drc.rpt"), metrics) == 5


def test_route_violations_disagreeing_or_missing_fail():
    metrics = flow.read_json(CASES / "flow_route.json")
    with pytest.raises(FlowError):
        flow.route_violations("", metrics)
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_drc.rpt"), metrics)


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------

def run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    assert flow.figures(tmp_path) == (0.5673, 5.5397, 5)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, _ = run_folder(tmp_path)
    (reports / name).unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_missing_tool_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main(["--out", str(tmp_path / "run")]) != 0
    assert "slack" not in capsys.readouterr().out


@pytest.mark.parametrize("code", [0, 2])
def test_failed_or_empty_flow_fails(tmp_path, monkeypatch, capsys, code):
    # stand-in tools: make exits with the given code and leaves no results
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in flow.TOOLS:
        script = tools / tool
        script.write_text(f"#!/bin/sh\nexit {code if tool == 'make' else 0}\n")
        script.chmod(0o755)
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["--out", str(tmp_path / "run")]) != 0
    assert "slack" not in capsys.readouterr().out
