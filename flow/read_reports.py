#!/usr/bin/env python3
"""Figures of the trim register's flow run, from its final reports and logs.

Usage: read_reports.py WORK_HOME

Prints setup_slack_ns and hold_slack_ns, the worst of the slow and fast
corners each timed on its own after extraction, and violations, the detailed
router's violations after its last iteration, the antenna violations of its
closing check and the kit's minimal DRC deck on the final GDS without its
density rules. Exits non-zero, printing no figure, when a report is missing,
incomplete or garbled.
"""
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLACE = os.path.join("ihp-sg13g2", "ninvref_trimreg", "base")


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def corner_slacks(text):
    """Worst slack by corner and check, from the report that corner_slack.tcl
    writes: a line 'corner NAME CHECK', then OpenSTA's slack_only table of
    path groups. Every corner needs both checks, each with at least one group.
    """
    found = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise FlowError(f"line {number}: not a corner heading: {line.strip()}")
            section = (words[1], words[2])
            if section in found:
                raise FlowError(f"line {number}: {words[1]} {words[2]} appears twice")
            found[section] = []
        elif words == ["Group", "Slack"]:
            if section is None:
                raise FlowError(f"line {number}: a table before any corner heading")
        elif section is None:
            raise FlowError(f"line {number}: text before any corner heading: {line.strip()}")
        elif len(words) == 2 and re.fullmatch(r"[-+]?\d+(\.\d+)?", words[1]):
            found[section].append(float(words[1]))
        else:
            raise FlowError(f"line {number}: not a slack row: {line.strip()}")
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = found.get((corner, check))
            if not slacks:
                raise FlowError(f"no {check} slack for the {corner} corner")
            result[(corner, check)] = min(slacks)
    return result


def route_violations(log, markers):
    """Violations left after detailed routing. The router's log must close its
    routing and give a count after each iteration; the last count must equal the
    markers in its DRC report."""
    if "Complete detail routing." not in log:
        raise FlowError("the detailed router never completed its routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    listed = len(re.findall(r"(?m)^\s*violation type:", markers))
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's last count is {counts[-1]}, its DRC report lists {listed}")
    return int(counts[-1])


def antenna_violations(log):
    """Net and pin violations of the last antenna check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the detailed router's log holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_items(text):
    """Markers in a KLayout report database, which must be complete."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("not a complete KLayout report database")
    if "<items>" not in text and "<items/>" not in text:
        raise FlowError("the report database has no item list")
    return len(re.findall(r"<item>", text))


def figures(work):
    reports = os.path.join(work, "reports", PLACE)
    logs = os.path.join(work, "logs", PLACE)
    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    route_log = read(os.path.join(logs, "5_2_route.log"))
    routing = route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt")))
    antennas = antenna_violations(route_log)
    drc = drc_items(read(os.path.join(reports, "6_drc_no_density.lyrdb")))
    density = drc_items(read(os.path.join(reports, "6_drc.lyrdb"))) - drc
    values = {
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
        "violations": routing + antennas + drc,
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    values.update(route_violations=routing, antenna_violations=antennas, drc_violations=drc,
                  density_violations=density)
    return values


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
