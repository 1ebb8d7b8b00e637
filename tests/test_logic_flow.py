import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

NAMES = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets")
METRICS = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 3,
}
DRC_REPORT = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net_c
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_figures_are_read_by_name():
    text = "[INFO ORD-0030] Using 1 thread(s).\nsetup_slack_ns = 76.0458\nhold_slack_ns = -0.0125\nunrouted_nets = 0\n"
    assert flow.read_figures(text, NAMES) == {"setup_slack_ns": 76.0458, "hold_slack_ns": -0.0125, "unrouted_nets": 0}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\nunrouted_nets = 0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF\nunrouted_nets = 0\n",
    "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.2\nunrouted_nets = 0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\nunrouted_nets = 0\n",
    "",
])
def test_missing_or_garbled_figures_are_refused(text):
    with pytest.raises(flow.FlowError):
        flow.read_figures(text, NAMES)


def test_drc_markers_are_counted():
    assert flow.count_drc_markers(DRC_REPORT) == 2
    assert flow.count_drc_markers("") == 0


def test_route_violations_take_the_report_when_it_holds_more():
    assert flow.route_violations(METRICS, "") == {"drc": 0, "antenna_nets": 2, "antenna_pins": 3}
    assert flow.route_violations(METRICS, DRC_REPORT)["drc"] == 2


@pytest.mark.parametrize("metrics", [
    {key: value for key, value in METRICS.items() if key != "detailedroute__antenna__violating__pins"},
    dict(METRICS, detailedroute__route__drc_errors="none"),
    dict(METRICS, detailedroute__route__drc_errors=-1),
])
def test_missing_or_garbled_metrics_are_refused(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, "")


def test_worst_slack_is_the_smallest_in_either_order():
    assert flow.worst([0.85, 0.21]) == 0.21
    assert flow.worst([0.21, 0.85]) == 0.21
    assert flow.worst([-0.1, 0.3]) == -0.1
    with pytest.raises(flow.FlowError):
        flow.worst([])
