#!/usr/bin/env python3
"""Tracking run: the tracking bench at -40, 27 and 125 degC (tt), then its table."""

import re
import subprocess
import sys
from pathlib import Path

OUT = Path("build/runs/tracking")
TEMPERATURES = (-40, 27, 125)
FIGURES = ("vtune_v", "string_ratio", "rq_ratio", "corner_proxy_pct", "rep_nmos_centre_mv", "lock_drift_mv")
LIMIT_PCT = 0.2


def main():
    subprocess.run(["signoff", "sim", "runs/master.toml", "tracking", "--corner", "tt", "-j", "2", "--out", str(OUT),
                    "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES)], check=False)
    rows = {}
    for temperature in TEMPERATURES:
        logs = [log for log in OUT.glob("spec/tracking/*/command.log") if f"temp_{float(temperature)}" in log.parent.name]
        if len(logs) != 1:
            sys.exit(f"expected one tracking log at {temperature} degC under {OUT}, found {len(logs)}")
        found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", logs[0].read_text()))
        missing = [name for name in FIGURES if name not in found]
        if missing:
            sys.exit(f"the tracking run at {temperature} degC printed no {', '.join(missing)}")
        rows[temperature] = {name: float(found[name]) for name in FIGURES}

    print("temp_c | " + " | ".join(FIGURES))
    for temperature, row in rows.items():
        print(f"{temperature:+d} | " + " | ".join(f"{row[name]:.5g}" for name in FIGURES))
    ratios = [row["string_ratio"] for row in rows.values()]
    spread = 100 * (max(ratios) - min(ratios)) / min(ratios)
    print(f"string_ratio_spread_pct = {spread:.3f}")
    if spread > LIMIT_PCT:
        print(f"the string ratio moves {spread:.3f} % over temperature, more than {LIMIT_PCT} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
