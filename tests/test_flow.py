import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 100.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 59.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

DRC_ENTRY = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""

TIMING_LOG = """[INFO RCX-0443] 558 nets finished
                              0.161   slack (MET)
corner {corner}
setup_slack_ns {setup}
hold_slack_ns {hold}
unrouted_nets {unrouted}
"""


# ROUTING VIOLATIONS
def test_the_last_count_of_the_router_is_taken():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(last=7), "") == 7


def test_a_report_with_more_entries_than_the_log_wins():
    assert flow.route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY * 3) == 3
    assert flow.route_violations(ROUTE_LOG.format(last=5), DRC_ENTRY * 3) == 5


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


# CORNER TIMING
def test_one_corner_is_read():
    text = TIMING_LOG.format(corner="slow", setup="0.1610", hold="0.3580", unrouted=2)
    assert flow.read_timing(text, "slow") == (pytest.approx(0.161), pytest.approx(0.358), 2)


def test_negative_slack_keeps_its_sign():
    text = TIMING_LOG.format(corner="fast", setup="2.7550", hold="-0.0420", unrouted=0)
    assert flow.read_timing(text, "fast")[1] == pytest.approx(-0.042)


def test_untimed_endpoints_fail():
    text = ("Warning: There are 3 unconstrained endpoints.\n"
            + TIMING_LOG.format(corner="slow", setup="0.1610", hold="0.3580", unrouted=0))
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")
    text = ("Warning: There is 1 input port missing set_input_delay.\n"
            + TIMING_LOG.format(corner="slow", setup="0.1610", hold="0.3580", unrouted=0))
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")


def test_a_log_of_the_other_corner_fails():
    text = TIMING_LOG.format(corner="fast", setup="2.7550", hold="0.1360", unrouted=0)
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")


def test_a_missing_or_garbled_figure_fails():
    text = TIMING_LOG.format(corner="slow", setup="0.1610", hold="0.3580", unrouted=0)
    with pytest.raises(flow.FlowError):
        flow.read_timing(text.replace("hold_slack_ns 0.3580\n", ""), "slow")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text.replace("0.3580", "INF?"), "slow")


def test_slack_with_no_timed_path_fails():
    text = TIMING_LOG.format(corner="slow", setup="1000000000000000019884624838656.0000",
                             hold="0.3580", unrouted=0)
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")
    text = TIMING_LOG.format(corner="slow", setup="0.1610", hold="inf", unrouted=0)
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")


# WORST OF THE CORNERS
def test_the_worst_of_both_corners_in_both_orders():
    slow = (0.161, 0.358, 0)
    fast = (2.755, 0.136, 1)
    assert flow.worst_of([slow, fast]) == (0.161, 0.136, 1)
    assert flow.worst_of([fast, slow]) == (0.161, 0.136, 1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of([])
