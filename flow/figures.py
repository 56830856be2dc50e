"""Flow figures of the SAR control."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_REPORT = "5_route_drc.rpt"
SLACK_REPORT = "6_finish_corners.rpt"

HEADER = re.compile(r"^finish report_checks -path_delay (max|min) -scenes (\S+) -format slack_only$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(text):
    """Count the detailed router's violations; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif line.strip() and not (count and line[:1].isspace()):
            raise ReportError(f"unread line in the routing report: {line!r}")
    return count


def corner_slacks(text):
    """Worst slack of each corner and check, {(corner, "max" or "min"): ns}."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        header = HEADER.match(line)
        if header:
            section = (header[2], header[1])
            if section in slacks:
                raise ReportError(f"two sections for {section[1]} at {section[0]}")
            slacks[section] = None
            continue
        if section is None or not line or set(line) <= set("=-") or line.split() == ["Group", "Slack"]:
            continue
        if line == "No paths found.":
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise ReportError(f"unread line in the {section[1]} section at {section[0]}: {line!r}")
        value = float(row[2])
        slacks[section] = value if slacks[section] is None else min(slacks[section], value)
    for (corner, delay), value in slacks.items():
        if value is None:
            raise ReportError(f"no {delay} slack at {corner}")
    return slacks


def worst(slacks, delay):
    """Worst slack over the slow and fast corners."""
    missing = [corner for corner in CORNERS if (corner, delay) not in slacks]
    if missing:
        raise ReportError(f"no {delay} slack at {', '.join(missing)}")
    return min(slacks[(corner, delay)] for corner in CORNERS)


def figures(reports):
    reports = Path(reports)
    slacks = corner_slacks(read(reports / SLACK_REPORT))
    return {
        "route_violations": route_violations(read(reports / ROUTE_REPORT)),
        "setup_slack_ns": worst(slacks, "max"),
        "hold_slack_ns": worst(slacks, "min"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 flow/figures.py REPORTS", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
