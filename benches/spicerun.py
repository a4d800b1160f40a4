"""Deck runner shared by the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CELLS = ROOT / "cells"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# bias block for a master-alone deck, every output it does not feed loaded to vdd
MASTER_BIAS = """vsupply vdd 0 {vdd}
iref 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb vdd vcm vref vtop ib1 ib2 ibint ibfol ibbt ibbr ib3 ibpdr ibcmp ibaux pdlevel vdd 0 bias
rload1 vdd ibpdr 20k
rload2 vdd ibcmp 20k
rload3 vdd ibaux 20k
rload4 vdd ib1 20k
rload5 vdd ib2 20k
rload6 vdd ib3 20k
"""
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


def signoff_files():
    """The run folder, the corner's model header, the cells' netlist and the supply."""
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def includes(header, netlist, parents):
    lines = [f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    return "\n".join(lines + [f".include {CELLS / (name + '.spice')}" for name in parents])


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or SPICE_ERROR.search(done.stdout + done.stderr):
        sys.exit(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return done.stdout


def values(text):
    """{name: value} of the lines 'name = number' that a deck prints."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found
