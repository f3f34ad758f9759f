import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bist_flow"
sys.path.insert(0, str(ROOT / "flow"))
import bist_flow  # noqa: E402
from bist_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# route violations

def test_route_violations_take_the_final_count():
    assert bist_flow.parse_route_violations(case("route_clean.json")) == 0


def test_route_violations_after_a_reroute_take_the_last_count():
    assert bist_flow.parse_route_violations(case("route_rerouted.json")) == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(FlowError):
        bist_flow.parse_route_violations(case(name))


@pytest.mark.parametrize("text", ["", "[]", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 0.5}'])
def test_route_counts_that_are_no_count_fail(text):
    with pytest.raises(FlowError):
        bist_flow.parse_route_violations(text)


# slack

def test_slack_known_answers():
    assert bist_flow.parse_slack(case("slack_slow.rpt")) == (5.7044, 0.6864)
    assert bist_flow.parse_slack(case("slack_fast.rpt")) == (6.9884, 0.2253)


def test_negative_slack_keeps_its_sign():
    assert bist_flow.parse_slack(case("slack_violated.rpt")) == (-0.072, 0.1554)


@pytest.mark.parametrize("name", ["slack_unconstrained.rpt", "slack_garbled.rpt", "slack_no_hold.rpt"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(FlowError):
        bist_flow.parse_slack(case(name))


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_slack(case("slack_slow.rpt") + case("slack_fast.rpt"))


def test_unformatted_infinite_slack_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_slack("setup_slack 1.0000000433293989e+39\nhold_slack 0.2153\n")


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_slack("")


# worst of the corners

def test_worst_takes_setup_and_hold_from_different_corners():
    slow = bist_flow.parse_slack(case("slack_slow.rpt"))
    fast = bist_flow.parse_slack(case("slack_fast.rpt"))
    assert bist_flow.worst({"slow": slow, "fast": fast}) == (5.7044, 0.2253)
    assert bist_flow.worst({"fast": fast, "slow": slow}) == (5.7044, 0.2253)


def test_worst_keeps_a_violation_in_either_order():
    violated = bist_flow.parse_slack(case("slack_violated.rpt"))
    fast = bist_flow.parse_slack(case("slack_fast.rpt"))
    assert bist_flow.worst({"slow": violated, "fast": fast}) == (-0.072, 0.1554)
    assert bist_flow.worst({"fast": fast, "slow": violated}) == (-0.072, 0.1554)


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        bist_flow.worst({})


# flow variables and reports

def test_make_variables_known_answer():
    names = ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    found = bist_flow.parse_make_variables(case("make_variables.txt"), names)
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert found["RESULTS_DIR"].endswith("results/sky130hd/march_cminus/base")


def test_missing_make_variable_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_make_variables(case("make_variables.txt"), ["RESULTS_DIR", "CORNERS"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        bist_flow.read_report(tmp_path / "slack_slow.rpt")


def test_failing_step_fails(tmp_path):
    with pytest.raises(FlowError):
        bist_flow.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "step.log", tmp_path, dict(os.environ))


def test_script_without_the_flow_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "bist_flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
