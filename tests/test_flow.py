import os
import subprocess
import sys

import pytest

from hopin.bench import BenchError
from hopin.flow import route_violations, worst_slacks

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# a short router log with its final count and antenna check
DONE = "[INFO DRT-0198] Complete detail routing.\n[INFO DRT-0180] Post processing.\n"
ANTENNA = "[INFO ANT-0002] Found {} net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def router_log(*counts, antenna=0):
    lines = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    return lines + DONE + ANTENNA.format(antenna)


def drc_report(count):
    entry = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 1) - (2, 2) on Layer met1\n"
    return entry * count


# router log and DRC report of one iteration, 226 then 75 violations
def test_route_case():
    log = case("fsm_route_one_iteration.log")
    report = case("fsm_route_one_iteration.rpt")
    assert route_violations(log, report) == (75, 0)


@pytest.mark.parametrize("counts", [(9, 4), (4, 9)])
def test_route_takes_last_count(counts):
    assert route_violations(router_log(*counts), drc_report(counts[-1])) == (counts[-1], 0)


def test_route_antenna_nets():
    assert route_violations(router_log(5, 0, antenna=2), "") == (0, 2)


def test_route_count_after_completion_is_not_read():
    log = router_log(0) + "[INFO DRT-0199]   Number of violations = 7.\n"
    assert route_violations(log, "") == (0, 0)


@pytest.mark.parametrize("log", [
    "",
    router_log(3).replace(DONE, ""),
    DONE + ANTENNA.format(0),
    router_log(3).replace(ANTENNA.format(0), ""),
    router_log(3).replace("= 3.", "= three."),
    router_log(3).replace("Found 0 net", "Found no net"),
])
def test_route_missing_or_garbled(log):
    with pytest.raises(BenchError):
        route_violations(log, drc_report(3))


def test_route_report_disagrees():
    with pytest.raises(BenchError):
        route_violations(router_log(3), drc_report(2))


# OpenSTA at the slow corner on the routed FSM
def test_slack_case():
    assert worst_slacks(case("fsm_sta_slow.log")) == (14.9206, 0.2151)


@pytest.mark.parametrize("lines", [
    ["worst slack max 3.5", "worst slack min -0.25"],
    ["worst slack min -0.25", "worst slack max 3.5"],
])
def test_slack_either_order(lines):
    assert worst_slacks("\n".join(lines)) == (3.5, -0.25)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 3.5",
    "worst slack min 0.2",
    "worst slack max 3.5\nworst slack min abc",
    "worst slack max INF\nworst slack min 0.2",
    "worst slack max 3.5\nworst slack min 0.2 ns",
    "worst slack max 3.5\nworst slack max 2.5\nworst slack min 0.2",
    "[ERROR ORD-0007] 6_final.odb does not exist.",
])
def test_slack_missing_or_garbled(text):
    with pytest.raises(BenchError):
        worst_slacks(text)


def test_bench_without_flow_prints_nothing(tmp_path):
    root = os.path.dirname(os.path.dirname(CASES))
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, os.path.join(root, "benches", "fsm_flow.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
