"""Controller flow figures"""

import os
import re
import sys

STAGE = os.path.join("ihp-sg13g2", "incadc_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def route_violations(report_path, log_path):
    """Count the violations in the router's DRC report and check them against its log"""
    count = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{report_path}:{number}: not a violation entry: {line!r}")

    # An empty report is only clean if the router says so
    logged = [ROUTE_COUNT.match(line.strip()) for line in read_text(log_path).splitlines()]
    logged = [int(match.group(1)) for match in logged if match]
    if not logged:
        raise FlowError(f"{log_path} gives no final violation count")
    if logged[-1] != count:
        raise FlowError(f"{report_path} lists {count} violations, the router's log {logged[-1]}")
    return count


def corner_slacks(report_path):
    """Worst slack of each check and corner, over every path group"""
    sections = {}
    current = None
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if len(words) == 2 and words[0] in CHECKS and words[1] in CORNERS:
            current = (words[0], words[1])
            if current in sections:
                raise FlowError(f"{report_path}:{number}: {line.strip()} appears twice")
            sections[current] = []
            continue
        match = SLACK_ROW.match(line.strip())
        if current is None or not match:
            raise FlowError(f"{report_path}:{number}: not a slack row: {line!r}")
        sections[current].append(float(match.group(2)))

    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = sections.get((check, corner))
            if not values:
                raise FlowError(f"{report_path} has no {check} slack at the {corner} corner")
            slacks[(check, corner)] = min(values)
    return slacks


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    violations = route_violations(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.log"))
    lines = [f"route_violations = {violations}"]
    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.3f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except FlowError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
