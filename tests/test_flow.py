# ==============================================================================
# test_flow.py -- slack and routing figures from the flow's reports
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

from mudsense import flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return CASES / name


def work_tree(tmp_path, slow="flow_slow_known.rpt", fast="flow_fast_known.rpt",
              route="flow_route_known.json", routing="flow_routing_known.rpt"):
    reports = tmp_path / "reports" / flow.BASE
    logs = tmp_path / "logs" / flow.BASE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slow, reports / "sta_slow.rpt"), (fast, reports / "sta_fast.rpt"),
                         (route, logs / "5_2_route.json"), (routing, reports / "routing.rpt")):
        if name:
            shutil.copy(case(name), target)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, "-m", "mudsense.flow", "--work", str(work)], cwd=ROOT,
                          capture_output=True, text=True)


# known reports

def test_known_slow_corner():
    slacks = flow.read_timing(case("flow_slow_known.rpt"), "slow")
    assert slacks["max"] == pytest.approx(96.0271, abs=1e-9)
    assert slacks["min"] == pytest.approx(1.0440, abs=1e-9)


def test_known_fast_corner():
    slacks = flow.read_timing(case("flow_fast_known.rpt"), "fast")
    assert slacks["min"] == pytest.approx(0.2057, abs=1e-9)
    assert slacks["max"] == pytest.approx(99.3731, abs=1e-9)


def test_negative_slack_stays_negative():
    assert flow.read_timing(case("flow_setup_negative.rpt"), "slow")["max"] == pytest.approx(-0.3125, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_worst_first.rpt", "flow_worst_last.rpt"])
def test_worst_endpoint_in_either_order(name):
    slacks = flow.read_timing(case(name), "slow")
    assert slacks["max"] == pytest.approx(3.25, abs=1e-9)
    assert slacks["min"] == pytest.approx(0.125, abs=1e-9)


def test_known_routing_counts():
    counts = flow.read_routing(case("flow_route_known.json"), case("flow_routing_known.rpt"))
    assert counts == {"drc": 2, "antenna": 1, "unrouted": 4}


def test_command_prints_figures(tmp_path):
    done = run(work_tree(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "setup_slack_ns = 96.0271" in lines
    assert "hold_slack_ns = 0.2057" in lines
    assert "violations = 7" in lines


# missing and garbled reports

@pytest.mark.parametrize("name, corner, message", [
    ("flow_no_setup.rpt", "slow", "no max_delay/setup endpoints"),
    ("flow_garbled_slack.rpt", "slow", "garbled number '96.3B25'"),
    ("flow_no_derate.rpt", "slow", "no late derate"),
    ("flow_slow_known.rpt", "fast", "report is for corner slow, not fast"),
    ("flow_absent.rpt", "slow", "no timing report"),
])
def test_bad_timing_report_fails(name, corner, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.read_timing(case(name), corner)


@pytest.mark.parametrize("route, routing, message", [
    ("flow_route_no_drc.json", "flow_routing_known.rpt", "no detailedroute__route__drc_errors"),
    ("flow_route_known.json", "flow_routing_garbled.rpt", "garbled count"),
    ("flow_route_known.json", "flow_absent.rpt", "no routing report"),
])
def test_bad_routing_report_fails(route, routing, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.read_routing(case(route), case(routing))


def test_command_fails_without_fast_report(tmp_path):
    done = run(work_tree(tmp_path, fast=None))
    assert done.returncode != 0
    assert "sta_fast.rpt: no timing report" in done.stderr
    assert "hold_slack_ns" not in done.stdout
