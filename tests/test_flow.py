import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

REPORT = """\
violation type: Short
	srcs: net12 net14
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EOL
	srcs: net3
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_last_router_iteration_counts():
    assert flow.route_violations(ROUTE_LOG) == 2
    assert flow.route_violations(ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_report_lists_each_violation():
    assert flow.report_violations(REPORT) == 2
    assert flow.report_violations("") == 0


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_slacks_keep_sign_and_corner():
    output = "slow_setup_slack_ns = 12.5\nslow_hold_slack_ns = -0.0310\nfast_setup_slack_ns = 99\n"
    assert flow.slacks(output, "slow") == {"slow_setup_slack_ns": 12.5, "slow_hold_slack_ns": -0.031}


@pytest.mark.parametrize("output", [
    "slow_setup_slack_ns = 12.5\n",
    "slow_setup_slack_ns = 12.5\nslow_hold_slack_ns = nan\n",
    "slow_setup_slack_ns = 12.5\nslow_hold_slack_ns = 1\nslow_hold_slack_ns = 2\n",
])
def test_missing_or_garbled_slack_fails(output):
    with pytest.raises(flow.FlowError):
        flow.slacks(output, "slow")
