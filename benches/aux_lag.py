#!/usr/bin/env python3
"""Lag of the aux comparator's tone decision behind its latch clock, nominal devices, every corner."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.detection_sweep import ROOT, STDCELLS, corner_table, header, run_deck  # noqa: E402

CELLS = ["comparator", "cmp_mux", "bias"]
LATCH_EDGE = 7.5e-6
BISECTIONS = 9
SPAN = (-400e-9, 200e-9)


def deck(corner, shift):
    """The top level's aux path with the tone's falling crossing at LATCH_EDGE + shift."""
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS)
    return f"""aux lag, written by benches/aux_lag.py
{header(corner)}
.include {STDCELLS}
{cells}
.options method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
ibias 0 ibias 10u
xbias ibias vdd 0 vdd vcm vref vtop vdd vdd vdd vdd vdd vdd vdd vdd vdd ibaux level vdd 0 bias

* tone through 1 kohm per side and 40 kohm per line, as at the top level
vtonep tonep_source 0 sin({{vdd/4}} 0.1 200k {shift:.4e} 0 0)
vtonen tonen_source 0 sin({{vdd/4}} -0.1 200k {shift:.4e} 0 0)
rtonep tonep_source tonep 1k
rtonen tonen_source tonen 1k
xlagrp tonep tlagp 0 rppd w=0.5u l=76u
xlagrn tonen tlagn 0 rppd w=0.5u l=76u
xmux 0 0 tlagp tlagn vdd 0 auxp auxn vdd 0 cmp_mux

* preamp on from 1 us, latch clocked in the second half of every cycle
vpre pre_source 0 pwl(0 0 1u 0 1.002u {{vdd}})
vlat lat_source 0 pulse(0 {{vdd}} 1.5u 1n 1n 0.499u 1u)
xpre pre pre_source vdd 0 sg13g2_buf_1
xlat lat lat_source vdd 0 sg13g2_buf_1
xaux auxp auxn pre lat decision ibaux vdd 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

.control
save decision
tran 5n {LATCH_EDGE + 0.5e-6:.4e}
meas tran decided find v(decision) at={LATCH_EDGE + 0.45e-6:.4e}
echo "decided = $&decided"
.endc
.end
"""


def positive(corner, shift, folder):
    log, failed = run_deck(folder, deck(corner, shift))
    found = re.search(r"^decided = (\S+)", log, re.M)
    if failed or not found:
        sys.exit(f"{corner['name']}: the run at a shift of {1e9 * shift:.1f} ns failed, see {folder / 'run.log'}")
    return float(found.group(1)) > corner["vdd"] / 2


def lag_ns(corner, build):
    """Bisects on the crossing's shift until the decision at the latch edge flips."""
    low, high = SPAN
    folder = build / corner["name"]
    low_reads, high_reads = positive(corner, low, folder), positive(corner, high, folder)
    if low_reads == high_reads:
        sys.exit(f"{corner['name']}: the decision does not flip between {1e9 * low:.0f} and {1e9 * high:.0f} ns")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if positive(corner, middle, folder) == low_reads:
            low = middle
        else:
            high = middle
    return -1e9 * (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold,fast_hot")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--build", default=str(ROOT / "build/aux_lag"))
    arguments = parser.parse_args()
    table = corner_table()
    names = arguments.corners.split(",")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        lags = list(pool.map(lambda name: lag_ns(table[name], Path(arguments.build)), names))
    for name, lag in zip(names, lags):
        print(f"{name}: aux_lag_ns = {lag:.1f}")


if __name__ == "__main__":
    main()
