"""Tests of the flow figures reader."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
CASES = os.path.join(HERE, "cases")

SLOW = os.path.join(CASES, "flow_timing_slow.txt")
FAST = os.path.join(CASES, "flow_timing_fast.txt")
GARBLED = os.path.join(CASES, "flow_timing_garbled.txt")
DRC = os.path.join(CASES, "flow_route_drc.txt")
ROUTE_LOG = os.path.join(CASES, "flow_router_messages.txt")
CLEAN_DRC = os.path.join(CASES, "flow_route_drc_clean.txt")
CLEAN_LOG = os.path.join(CASES, "flow_router_messages_clean.txt")


def run(*timing, drc=DRC, route_log=ROUTE_LOG):
    print(f"running flow_figures on {[os.path.basename(path) for path in timing]}")
    return subprocess.run([sys.executable, SCRIPT, "--drc", drc, "--route-log", route_log, *timing],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    return [float(line.split(" = ")[1]) for line in lines]


def assert_fails(result, reason):
    assert result.returncode != 0
    assert reason in result.stderr, result.stderr
    assert "slack" not in result.stdout


# known answer

def test_known_report():
    setup, hold, violations = figures(run(SLOW, FAST))
    assert setup == pytest.approx(5.9394)
    assert hold == pytest.approx(0.1405)
    assert violations == 2


def test_clean_route_counts_zero():
    _, _, violations = figures(run(SLOW, FAST, drc=CLEAN_DRC, route_log=CLEAN_LOG))
    assert violations == 0


# worst of two corners, in both orders

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_corner_in_either_order(order):
    setup, hold, _ = figures(run(*order))
    assert setup == pytest.approx(min(5.9394, 7.2015))
    assert hold == pytest.approx(min(0.6590, 0.1405))


# faults that must fail

def test_missing_report_fails():
    assert_fails(run(SLOW, os.path.join(CASES, "flow_timing_absent.txt")), "cannot read")


def test_missing_corner_fails():
    assert_fails(run(SLOW), "no timing report for corner fast")


def test_corner_given_twice_fails():
    assert_fails(run(SLOW, SLOW), "given twice")


def test_garbled_line_fails():
    assert_fails(run(SLOW, GARBLED), "not a number")


def test_router_count_mismatch_fails():
    assert_fails(run(SLOW, FAST, drc=CLEAN_DRC), "the router printed 2")


def test_unfinished_route_fails():
    assert_fails(run(SLOW, FAST, route_log=SLOW), "did not finish")
