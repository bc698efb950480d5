import json
import subprocess
import sys
from pathlib import Path

import pytest

from bulrush import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# routing and antenna reports

def test_route_violations_take_the_last_count():
    assert flow.route_violations(CASES / "route_clean.log", CASES / "route_clean_drc.rpt") == 0


def test_route_violations_left_after_a_clean_iteration():
    assert flow.route_violations(CASES / "route_left.log", CASES / "route_left_drc.rpt") == 2


def test_route_violations_against_markers():
    with pytest.raises(flow.FlowBenchError, match="lists 2"):
        flow.route_violations(CASES / "route_recount.log", CASES / "route_left_drc.rpt")
    with pytest.raises(flow.FlowBenchError, match="lists 0"):
        flow.route_violations(CASES / "route_left.log", CASES / "route_clean_drc.rpt")


@pytest.mark.parametrize("log, markers, message", [
    ("route_garbled.log", "route_clean_drc.rpt", "no count"),
    ("missing.log", "route_clean_drc.rpt", "missing report"),
    ("route_clean.log", "missing.rpt", "missing report"),
])
def test_route_violations_fail(log, markers, message):
    with pytest.raises(flow.FlowBenchError, match=message):
        flow.route_violations(CASES / log, CASES / markers)


def test_antenna_violations_take_the_last_check():
    assert flow.antenna_violations(CASES / "route_clean.log") == 0
    assert flow.antenna_violations(CASES / "route_left.log") == 1


@pytest.mark.parametrize("log", ["route_no_antenna.log", "missing.log"])
def test_antenna_violations_fail(log):
    with pytest.raises(flow.FlowBenchError):
        flow.antenna_violations(CASES / log)


# slack at each corner

def test_corner_slack_with_hold_worst():
    slack = flow.corner_slack(CASES / "slack_hold_worst.rpt")
    assert slack[("slow", "setup")] == pytest.approx(1830.52)
    assert slack[("fast", "hold")] == pytest.approx(17.21)
    assert flow.worst_at(slack, "slow") == pytest.approx(55.41)
    assert flow.worst_at(slack, "fast") == pytest.approx(17.21)


def test_corner_slack_with_setup_worst_in_other_order():
    slack = flow.corner_slack(CASES / "slack_setup_worst.rpt")
    assert flow.worst_at(slack, "slow") == pytest.approx(-12.5)
    assert flow.worst_at(slack, "fast") == pytest.approx(30.0)


@pytest.mark.parametrize("report, message", [
    ("slack_in_ns.rpt", "unit"),
    ("slack_missing_corner.rpt", "lacks fast hold"),
    ("slack_garbled.rpt", "unparsed"),
    ("slack_unconstrained.rpt", "no constrained setup path at slow"),
    ("slack_twice.rpt", "twice"),
    ("missing.rpt", "missing report"),
])
def test_corner_slack_fails(report, message):
    with pytest.raises(flow.FlowBenchError, match=message):
        flow.corner_slack(CASES / report)


# size of the layout

def test_layout_size(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__count__stdcell": 1712,
                                "finish__design__die__area": 735.6}))
    assert flow.layout_size(path) == (1712, pytest.approx(735.6))


@pytest.mark.parametrize("text", ['{"finish__design__die__area": 735.6}', '{"finish__design__', ""])
def test_layout_size_fails(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(flow.FlowBenchError):
        flow.layout_size(path)


# the run

def test_bench_exits_non_zero_without_the_flow(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "nothing")}
    done = subprocess.run([sys.executable, "-m", "bulrush.flow"], cwd=flow.ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "slack_slow_ps" not in done.stdout
