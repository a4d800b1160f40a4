#!/usr/bin/env python3
"""Drift run: calibrate the whole circuit at -40 and 125 degC, then hold each run's code and trim at
the other temperature and measure the corner there with the master tracking. tt runs at 1.2 V,
ss at 1.08 V with wcs passives and ff at 1.32 V with bcs passives, as their corners do."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/leewaytune.toml"
OUT = Path("build/runs/drift")
TEMPERATURES = (-40, 125)
PROCESSES = {"tt": "tt", "ss": "slow_cold", "ff": "fast_cold"}


def sim(out, corner, *at):
    command = ["signoff", "sim", CONFIG, "calibration", "--corner", corner, "-j", "2", "--out", str(out)]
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


def drift(process):
    corner = PROCESSES[process]
    calibrated = OUT / process / "calibrated"
    sim(calibrated, corner, "temp=" + ",".join(str(t) for t in TEMPERATURES))
    rows = []
    for start, end in (TEMPERATURES, TEMPERATURES[::-1]):
        first = run_for(calibrated, start)
        if "code" not in first or "trim" not in first or "corner_error_pct" not in first:
            sys.exit(f"the calibration at {start} degC gave no code, trim or corner")
        code, trim = int(first["code"]), int(first["trim"])
        folder = OUT / process / f"held_at_{end}"
        sim(folder, corner, f"temp={end}", f"hold_code={code}", f"hold_trim={trim}")
        second = run_for(folder, end)
        if "corner_error_pct" not in second:
            sys.exit(f"the held run at {end} degC gave no corner")
        rows.append((process, start, end, code, trim, first["corner_error_pct"], second["corner_error_pct"]))
    return rows


def main():
    chosen = sys.argv[1:] or list(PROCESSES)
    unknown = [process for process in chosen if process not in PROCESSES]
    if unknown:
        sys.exit(f"unknown process {', '.join(unknown)}; choose from {', '.join(PROCESSES)}")
    with ThreadPoolExecutor(len(chosen)) as pool:
        rows = [row for found in pool.map(drift, chosen) for row in found]

    print("process | calibrated at | code | trim | error there | held at | error there")
    for process, start, end, code, trim, before, after in rows:
        print(f"{process} | {start:+d} degC | {code} | {trim} | {before:+.2f} % | {end:+d} degC | {after:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
