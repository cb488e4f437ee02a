# ------------------------------------------------------------------------------
# test_flow.py    report parsing of the logic flow
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from flow import logic_flow
from flow.logic_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_timing_log_gives_its_slack():
    assert logic_flow.worst_slacks(read("flow_timing.log")) == {"setup": 1.5787, "hold": 0.2542}


def test_missing_slack_line_fails():
    with pytest.raises(FlowError, match="missing worst slack min"):
        logic_flow.worst_slacks(read("flow_timing_missing.log"))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError, match="unparsed slack line"):
        logic_flow.worst_slacks(read("flow_timing_garbled.log"))


def test_slack_of_no_path_fails():
    with pytest.raises(FlowError, match="not a number"):
        logic_flow.worst_slacks(read("flow_timing_unset.log"))


def test_missing_slack_section_fails():
    with pytest.raises(FlowError, match="section 'slack' found 0 times"):
        logic_flow.worst_slacks(read("flow_timing_no_section.log"))


def test_known_timing_log_is_quiet():
    for name in ("constraints", "parasitics", "check_setup"):
        logic_flow.quiet(read("flow_timing.log"), name)


def test_unconstrained_endpoint_fails():
    with pytest.raises(FlowError, match="check_setup: Warning: There are 12 unconstrained"):
        logic_flow.quiet(read("flow_timing_unconstrained.log"), "check_setup")


def test_constraint_on_a_lost_port_fails():
    with pytest.raises(FlowError, match="constraints: .*port 'wide' not found"):
        logic_flow.quiet(read("flow_timing_lost_port.log"), "constraints")


# ------------------------------------------------------------------------------
# Worst of two corners
# ------------------------------------------------------------------------------

SLOW = {"setup": 1.58, "hold": 0.25}
FAST = {"setup": 1.83, "hold": 0.11}


def test_worst_of_slow_then_fast():
    assert logic_flow.worst_of({"slow": SLOW, "fast": FAST}) == {"setup": 1.58, "hold": 0.11}


def test_worst_of_fast_then_slow():
    assert logic_flow.worst_of({"fast": FAST, "slow": SLOW}) == {"setup": 1.58, "hold": 0.11}


def test_worst_of_swapped_corners():
    assert logic_flow.worst_of({"slow": FAST, "fast": SLOW}) == {"setup": 1.58, "hold": 0.11}
    assert logic_flow.worst_of({"fast": SLOW, "slow": FAST}) == {"setup": 1.58, "hold": 0.11}


def test_worst_of_negative_slack():
    corners = {"slow": {"setup": -0.2, "hold": 0.3}, "fast": {"setup": 0.5, "hold": -0.01}}
    assert logic_flow.worst_of(corners) == {"setup": -0.2, "hold": -0.01}


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        logic_flow.worst_of({})


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_known_route_report_gives_its_count():
    assert logic_flow.route_violations(read("flow_route.log"), read("flow_route_drc.rpt")) == 3


def test_clean_route_gives_zero():
    assert logic_flow.route_violations(read("flow_route_clean.log"), "") == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="counts 0 violations and its report holds 3"):
        logic_flow.route_violations(read("flow_route_clean.log"), read("flow_route_drc.rpt"))


def test_missing_violation_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        logic_flow.route_violations(read("flow_route_missing.log"), "")


def test_garbled_violation_count_fails():
    with pytest.raises(FlowError, match="garbled violation count"):
        logic_flow.route_violations(read("flow_route_garbled.log"), read("flow_route_drc.rpt"))


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        logic_flow.read(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Design metrics
# ------------------------------------------------------------------------------

def test_metrics_take_the_standard_cells():
    metrics = logic_flow.design_metrics(read("flow_metrics.json"))
    assert metrics == {"cells": 1229, "flip_flops": 224, "cell_area": 21673,
                       "die_area": 67392.2, "core_area": 49992.2, "utilisation": 0.433528}


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="missing metric: finish__design__instance__count__stdcell"):
        logic_flow.design_metrics(read("flow_metrics_missing.json"))
