# ==============================================================================
# test_flow.py  report parsing of the self-test logic's flow
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run                                          # noqa: E402
from run import FlowError                           # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

def test_corner_timing_known_answer():
    assert run.parse_corner_timing(case("timing_slow.rpt")) == (-0.1180, 0.2203)
    assert run.parse_corner_timing(case("timing_fast.rpt")) == (0.7546, 0.1271)


@pytest.mark.parametrize("name", ["timing_no_hold.rpt", "timing_garbled.rpt",
                                  "timing_unconstrained.rpt"])
def test_corner_timing_bad_report_fails(name):
    with pytest.raises(FlowError):
        run.parse_corner_timing(case(name))


def test_corner_timing_empty_and_repeated_fail():
    with pytest.raises(FlowError):
        run.parse_corner_timing("")
    with pytest.raises(FlowError):
        run.parse_corner_timing(case("timing_fast.rpt") + "setup_slack_ns = 0.5\n")


def test_worst_corner_in_both_orders():
    slow = run.parse_corner_timing(case("timing_slow.rpt"))
    fast = run.parse_corner_timing(case("timing_fast.rpt"))
    assert run.worst_timing({"slow": slow, "fast": fast}) == (-0.1180, 0.1271)
    assert run.worst_timing({"fast": fast, "slow": slow}) == (-0.1180, 0.1271)
    assert run.worst_timing({"slow": (0.3, -0.02), "fast": (-0.4, 0.05)}) == (-0.4, -0.02)
    assert run.worst_timing({"fast": (-0.4, 0.05), "slow": (0.3, -0.02)}) == (-0.4, -0.02)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run.worst_timing({})


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_route_clean_takes_last_pass():
    assert run.parse_route_log(case("route_clean.log")) == (0, 0)
    assert run.route_violations(case("route_clean.log"), "") == 0


def test_route_dirty_known_answer():
    assert run.parse_route_log(case("route_dirty.log")) == (3, 2)
    assert run.parse_drc_report(case("route_drc_three.rpt")) == 3
    assert run.route_violations(case("route_dirty.log"), case("route_drc_three.rpt")) == 5


@pytest.mark.parametrize("name", ["route_no_antenna.log", "route_truncated.log",
                                  "route_garbled.log"])
def test_route_bad_log_fails(name):
    with pytest.raises(FlowError):
        run.parse_route_log(case(name))


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError):
        run.route_violations(case("route_dirty.log"), "")
    with pytest.raises(FlowError):
        run.route_violations(case("route_clean.log"), case("route_drc_three.rpt"))


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run.read(tmp_path / "5_2_route.log")


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        run.environment()
