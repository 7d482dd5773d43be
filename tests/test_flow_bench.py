import pytest

import flow

SLOW = """corner = slow
unclocked_registers = 0
setup_slack_ps = 40.069
hold_slack_ps = 54.268
late_arrival_derated_ps = 315.0
late_arrival_plain_ps = 300.0
early_arrival_derated_ps = 19.0
early_arrival_plain_ps = 20.0
"""
FAST = """corner = fast
unclocked_registers = 0
setup_slack_ps = 116.628
hold_slack_ps = 19.761
late_arrival_derated_ps = 13.2
late_arrival_plain_ps = 12.0
early_arrival_derated_ps = 5.7
early_arrival_plain_ps = 6.0
"""


def test_known_answer():
    route, corners = flow.parse("route_violations = 0\n" + SLOW + FAST)
    figures = flow.summary(route, corners)
    assert figures["setup_slack_ps"] == pytest.approx(40.069)
    assert figures["hold_slack_ps"] == pytest.approx(19.761)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 0


def test_worst_corner_in_either_order():
    one = flow.summary(*flow.parse("route_violations = 3\n" + SLOW + FAST))
    other = flow.summary(*flow.parse("route_violations = 3\n" + FAST + SLOW))
    assert one == other
    assert one["route_violations"] == 3


def test_derate_takes_the_smaller_side():
    # a late derate of 10% (fast corner) does not hide an early derate of 5% or a missing one
    assert flow.derate_pct({"late_arrival_derated_ps": 13.2, "late_arrival_plain_ps": 12.0,
                            "early_arrival_derated_ps": 5.7, "early_arrival_plain_ps": 6.0}) == pytest.approx(5.0)
    assert flow.derate_pct({"late_arrival_derated_ps": 330.0, "late_arrival_plain_ps": 300.0,
                            "early_arrival_derated_ps": 20.0, "early_arrival_plain_ps": 20.0}) == pytest.approx(0.0)


def test_negative_slack_kept():
    text = "route_violations = 0\n" + SLOW.replace("setup_slack_ps = 40.069", "setup_slack_ps = -11.2") + FAST
    assert flow.summary(*flow.parse(text))["setup_slack_ps"] == pytest.approx(-11.2)


@pytest.mark.parametrize("text", [
    SLOW + FAST,
    "route_violations = 0\n" + SLOW,
    "route_violations = 0\n" + SLOW + FAST.replace("hold_slack_ps = 19.761\n", ""),
    "route_violations = 0\n" + SLOW + FAST.replace("19.761", "nan-ish"),
    "route_violations = 0.5\n" + SLOW + FAST,
    "route_violations = 0\n" + SLOW.replace("54.268", "nan") + FAST,
    "route_violations = 0\n" + SLOW + SLOW,
    "route_violations = 0\n" + SLOW + FAST.replace("corner = fast", "corner = typical"),
    "",
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.summary(*flow.parse(text))


def test_unclocked_register_fails():
    text = "route_violations = 0\n" + SLOW + FAST.replace("unclocked_registers = 0", "unclocked_registers = 12")
    with pytest.raises(flow.FlowError, match="without a clock"):
        flow.summary(*flow.parse(text))
