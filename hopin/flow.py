"""Figures from the logs of the OpenROAD flow and of OpenSTA."""

import math
import re

from hopin.bench import BenchError

ROUTE_DONE = "[INFO DRT-0198]"
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def route_violations(route_log, drc_report):
    """Detailed router's final DRC count and the antenna nets found after it.

    The router prints a count after every iteration, and runs again after each
    antenna repair, so the count taken is the last one before its last
    completion line. Its DRC report must list as many violations.
    """
    lines = [line.strip() for line in route_log.splitlines()]
    done = [i for i, line in enumerate(lines) if line.startswith(ROUTE_DONE)]
    if not done:
        raise BenchError("the route log has no completion line (DRT-0198)")
    drc = None
    for line in lines[:done[-1]]:
        if line.startswith("[INFO DRT-0199]"):
            match = ROUTE_COUNT.match(line)
            if not match:
                raise BenchError(f"unparsed router line: {line}")
            drc = int(match.group(1))
    if drc is None:
        raise BenchError("the route log has no violation count (DRT-0199)")

    antenna = None
    for line in lines[done[-1]:]:
        if line.startswith("[INFO ANT-0002]"):
            match = ANTENNA_NETS.match(line)
            if not match:
                raise BenchError(f"unparsed antenna line: {line}")
            antenna = int(match.group(1))
    if antenna is None:
        raise BenchError("the route log has no antenna check after routing (ANT-0002)")

    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != drc:
        raise BenchError(f"the router counted {drc} violations and its report lists {listed}")
    return drc, antenna


def worst_slacks(sta_log):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    slacks = {}
    for line in sta_log.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise BenchError(f"unparsed slack line: {line}")
        kind, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"unparsed slack line: {line}") from None
        if not math.isfinite(value):
            raise BenchError(f"no timed path: {line}")
        if kind in slacks:
            raise BenchError(f"two worst {kind} slacks in one report")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise BenchError(f"the report has no worst {kind} slack")
    return slacks["max"], slacks["min"]
