"""Tests of the flow figure reader on small made-up reports."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "flow" / "figures.py"

DRC_ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>cal_ctrl</cell>
   <values><value>polygon: (0,0;0,1;1,1;1,0)</value></values>
  </item>
"""


def make_flow(root, route_errors=0, antenna_nets=0, rules=(), slacks=None):
    reports = root / "reports" / "ihp-sg13g2" / "cal_ctrl" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "cal_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route_errors,
        "detailedroute__antenna__violating__nets": antenna_nets,
        "detailedroute__antenna__violating__pins": 0,
    }))
    items = "".join(DRC_ITEM.format(rule=rule) for rule in rules)
    (reports / "6_drc.lyrdb").write_text(
        f"<?xml version=\"1.0\"?>\n<report-database>\n <items>\n{items} </items>\n</report-database>\n")
    if slacks is None:
        slacks = {"setup slow": 12.5, "hold slow": 0.25, "setup fast": 40.0, "hold fast": -0.125}
    (reports / "7_corner_slack.rpt").write_text(
        "".join(f"{name} {value}\n" for name, value in slacks.items()))
    return root


def run(root):
    result = subprocess.run([sys.executable, str(FIGURES), str(root)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


def test_known_answer(tmp_path):
    code, figures = run(make_flow(tmp_path, route_errors=2, antenna_nets=1, rules=["M2.b", "V1.a"]))
    assert code == 0
    assert figures == {
        "violations": "5",
        "setup_slack_slow_ns": "12.500",
        "hold_slack_slow_ns": "0.250",
        "setup_slack_fast_ns": "40.000",
        "hold_slack_fast_ns": "-0.125",
    }


def test_density_rules_left_out(tmp_path):
    code, figures = run(make_flow(tmp_path, rules=["AFil.g/g1", "GFil.g", "M1.j/k", "M3Fil.h/k", "M1.b"]))
    assert code == 0
    assert figures["violations"] == "1"


def test_corners_not_swapped(tmp_path):
    slacks = {"hold fast": 0.5, "setup fast": 7.0, "hold slow": 0.75, "setup slow": 3.0}
    code, figures = run(make_flow(tmp_path, slacks=slacks))
    assert code == 0
    assert figures["setup_slack_slow_ns"] == "3.000"
    assert figures["setup_slack_fast_ns"] == "7.000"
    assert figures["hold_slack_slow_ns"] == "0.750"
    assert figures["hold_slack_fast_ns"] == "0.500"


@pytest.mark.parametrize("broken", ["no_drc", "garbled_drc", "no_route", "short_slack"])
def test_missing_or_garbled_report_fails(tmp_path, broken):
    root = make_flow(tmp_path)
    reports = root / "reports" / "ihp-sg13g2" / "cal_ctrl" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "cal_ctrl" / "base"
    if broken == "no_drc":
        (reports / "6_drc.lyrdb").unlink()
    elif broken == "garbled_drc":
        (reports / "6_drc.lyrdb").write_text("<report-database>\n <items>\n")
    elif broken == "no_route":
        (logs / "5_2_route.json").write_text("{}")
    else:
        (reports / "7_corner_slack.rpt").write_text("setup slow 1.0\nhold slow 0.1\nsetup fast 2.0\n")
    code, figures = run(root)
    assert code != 0
    assert figures == {}
