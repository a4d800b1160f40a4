#!/usr/bin/env python3
"""Drift run: calibrate the whole circuit at -40 and 125 degC (tt, 1.2 V), then hold each run's
code and trim at the other temperature and measure the corner there with the master tracking."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/leewaytune.toml"
OUT = Path("build/runs/drift")
TEMPERATURES = (-40, 125)


def sim(out, *at):
    command = ["signoff", "sim", CONFIG, "calibration", "--corner", "tt", "-j", "2", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    subprocess.run(command, check=False)


def printed(log):
    text = log.read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def run_for(folder, temperature):
    logs = [log for log in folder.glob("spec/calibration/*/command.log") if f"temp_{float(temperature)}" in log.parent.name]
    if len(logs) != 1:
        sys.exit(f"expected one calibration log at {temperature} degC under {folder}, found {len(logs)}")
    return printed(logs[0])


def main():
    calibrated = OUT / "calibrated"
    sim(calibrated, "temp=" + ",".join(str(t) for t in TEMPERATURES))
    rows = []
    for start, end in (TEMPERATURES, TEMPERATURES[::-1]):
        first = run_for(calibrated, start)
        if "code" not in first or "trim" not in first or "corner_error_pct" not in first:
            sys.exit(f"the calibration at {start} degC gave no code, trim or corner")
        code, trim = int(first["code"]), int(first["trim"])
        folder = OUT / f"held_at_{end}"
        sim(folder, f"temp={end}", f"hold_code={code}", f"hold_trim={trim}")
        second = run_for(folder, end)
        if "corner_error_pct" not in second:
            sys.exit(f"the held run at {end} degC gave no corner")
        rows.append((start, end, code, trim, first["corner_error_pct"], second["corner_error_pct"]))

    print("calibrated at | code | trim | error there | held at | error there")
    for start, end, code, trim, before, after in rows:
        print(f"{start:+d} degC | {code} | {trim} | {before:+.2f} % | {end:+d} degC | {after:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
