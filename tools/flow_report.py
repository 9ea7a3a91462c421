#!/usr/bin/env python3

import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "gfsk_tx"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATE = 0.05
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\d+(?:\.\d+)?)$")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")


class ReportError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "reports" / tail, work / "logs" / tail, work / "results" / tail


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# SLACK
def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from lines such as 'slow setup 12.3'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in found:
            raise ReportError(f"{corner} {check} is given twice")
        found[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise ReportError("slack missing for " + ", ".join(missing))
    setup = min(found[(corner, "setup")] for corner in corners)
    hold = min(found[(corner, "hold")] for corner in corners)
    return setup, hold, found


def check_derate(sdc, derate=DERATE):
    factors = {}
    for line in sdc.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    if factors.get("early", 1.0) > 1 - derate + 1e-9 or factors.get("late", 1.0) < 1 + derate - 1e-9:
        raise ReportError(f"the final constraints derate by {factors}, not {derate:.0%} early and late")
    return factors


# VIOLATIONS
def metrics(text, keys, source):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: {error}") from None
    counts = {}
    for key in keys:
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{source}: no count {key}")
        counts[key] = value
    return counts


def drc_markers(text):
    markers = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if markers == 0 and text.strip():
        raise ReportError("the router's DRC report has text but no violation markers")
    return markers


def summarize(work):
    reports, logs, results = folders(work)
    setup, hold, found = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    check_derate(read_text(results / "6_final.sdc"))
    counts = metrics(read_text(logs / "5_2_route.json"), ROUTE_COUNTS, "5_2_route.json")
    counts.update(metrics(read_text(logs / "6_report.json"), FINAL_COUNTS, "6_report.json"))
    markers = drc_markers(read_text(reports / "5_route_drc.rpt"))
    if markers != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"the router's report lists {markers} markers against a count of "
                          f"{counts['detailedroute__route__drc_errors']}")
    return setup, hold, found, counts


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        setup, hold, found, counts = summarize(Path(argv[1]))
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in sorted(found.items()):
        print(f"{corner} corner, {check} slack {value:.4f} ns")
    for key, value in counts.items():
        print(f"{key}: {value}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
