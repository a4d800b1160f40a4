#!/usr/bin/env python3
"""Prints the routed cal_ctrl's violations and corner slacks from the flow's reports."""

import json
import re
import sys
from pathlib import Path


# Density rules are met by the chip's own fill, not by a block, so they are
# left out of the count (the report database keeps them).
DENSITY_RULE = re.compile(r"^(A|G|M[1-5]|TM[12])Fil\.|^M[1-5]\.j/k$")


def route_violations(path):
    metrics = json.loads(path.read_text())
    names = ["detailedroute__route__drc_errors",
             "detailedroute__antenna__violating__nets",
             "detailedroute__antenna__violating__pins"]
    missing = [name for name in names if name not in metrics]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return sum(int(metrics[name]) for name in names)


def klayout_violations(path):
    text = path.read_text()
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ValueError(f"{path}: not a whole KLayout report database")
    count = 0
    for item in re.findall(r"<item>.*?</item>", text, re.DOTALL):
        rule = re.search(r"<category>'?([^'<]*)'?</category>", item)
        if rule is None:
            raise ValueError(f"{path}: an item without a rule")
        if not DENSITY_RULE.search(rule.group(1)):
            count += 1
    return count


def corner_slacks(path):
    slacks = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("setup", "hold") and fields[1] in ("slow", "fast"):
            slacks[f"{fields[0]}_slack_{fields[1]}_ns"] = float(fields[2])
    return slacks


def main(work):
    reports = Path(work) / "reports" / "ihp-sg13g2" / "cal_ctrl" / "base"
    logs = Path(work) / "logs" / "ihp-sg13g2" / "cal_ctrl" / "base"
    violations = (route_violations(logs / "5_2_route.json")
                  + klayout_violations(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(reports / "7_corner_slack.rpt")
    names = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]
    missing = [name for name in names if name not in slacks]
    if missing:
        raise ValueError(f"7_corner_slack.rpt lacks {', '.join(missing)}")

    print(f"violations = {violations}")
    for name in names:
        print(f"{name} = {slacks[name]:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py FLOW_WORK_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
