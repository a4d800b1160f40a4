#!/usr/bin/env python3
"""Hold gain of the output detector and comparator preamp gain at the strobe's hold level, nominal devices, every corner."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from detection_sweep import ROOT, STDCELLS, corner_table, header, run_deck

CELLS = ["peak_detector", "divider", "comparator", "bias"]
RELEASE = 44.25e-6
FIGURES = ("hold_gain", "above_mv", "hold_mv", "gain", "tail_mv", "drain_mv")


def deck(corner):
    """Detectors at the trip amplitude up to the strobe, then a second comparator held at their level."""
    freeze = RELEASE + 10e-6
    strobe = freeze + 0.5e-6
    read = strobe + 150e-9
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS)
    return f"""detection gains, written by benches/detection_gains.py
{header(corner)}
.include {STDCELLS}
{cells}
.options method=gear reltol=1e-4

.param vcm={{vdd/4}}
.param amp_out=0.071

* tone, divider and output path as in the offset bench
vtonep tonep_source 0 dc {{vcm}} sin({{vcm}} 0.1 200k 0 0 0) ac 1
vtonen tonen_source 0 dc {{vcm}} sin({{vcm}} 0.1 200k 0 0 180) ac 1 180
rtonep tonep_source tonep 1k
rtonen tonen_source tonen 1k
xdivider tonen tonep tap outn outn_matched 0 divider
vout out_source 0 dc {{vcm+amp_out}} sin({{vcm}} {{amp_out}} 200k 0 0 90) ac 1
rout out_source outn 1k
cload outn 0 2p

* sequence
vrst rst_source 0 pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 1e-9:.6e} 0)
vacq acq_source 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 1e-9:.6e} {{vdd}} {freeze:.6e} {{vdd}} {freeze + 1e-9:.6e} 0)
vclk clk_source 0 pwl(0 0 {strobe:.6e} 0 {strobe + 1e-9:.6e} {{vdd}})
vlat lat_source 0 pwl(0 0 {strobe + 0.5e-6:.6e} 0 {strobe + 0.501e-6:.6e} {{vdd}})
xrst rst rst_source vdd 0 sg13g2_buf_1
xrstb rstb rst_source vdd 0 sg13g2_inv_1
xacq acq acq_source vdd 0 sg13g2_buf_1
xacqb acqb acq_source vdd 0 sg13g2_inv_1
xclk clk clk_source vdd 0 sg13g2_buf_1
xlat lat lat_source vdd 0 sg13g2_buf_1

vdd vdd 0 {{vdd}}
ibias 0 ibias 10u
xbias ibias vdd 0 vdd vcm vref vtop vdd vdd vdd vdd vdd ib_gain ib_out ib_ref ib_cmp vdd level vdd 0 bias

xref tap hold_ref rst rstb acq acqb level ib_ref vdd 0 peak_detector
xout outn_matched hold_out rst rstb acq acqb level ib_out vdd 0 peak_detector
xcmp hold_ref hold_out clk lat decision ib_cmp vdd 0 comparator

* second comparator with its preamp on and its latch in reset, inputs from sources set after the transient
vgainp gainp 0 0.2
vgainn gainn 0 0.2
xgain gainp gainn vdd 0 gain_out ib_gain vdd 0 comparator

.control
save tonep tonen outn
ac lin 1 200k 200k
let amp = 0.1*vecmax(mag(v(tonep)-v(tonen))/2)/sqrt(2)/vecmax(mag(v(outn)))
set amp = $&amp
let output = vecmax(mag(v(outn)))
set output = $&output
let raised = 1.01*$amp
set raised = $&raised

* output hold 1 % of amplitude up, read just before the strobe
alterparam amp_out = $raised
reset
save hold_out
tran 5n {strobe:.6e} 0 5n
let finish = time[length(time) - 1]
if finish < {strobe - 10e-9:.6e}
  echo "error: the transient stopped before the strobe"
  quit 1
end
meas tran out_up find v(hold_out) at={strobe - 10e-9:.6e}
set out_up = $&out_up
destroy all

alterparam amp_out = $amp
reset
save hold_ref hold_out level
tran 5n {read + 10e-9:.6e} 0 5n
let finish = time[length(time) - 1]
if finish < {read:.6e}
  echo "error: the transient stopped before the read"
  quit 1
end
meas tran hold_v avg v(hold_ref) from={read - 20e-9:.6e} to={read:.6e}
meas tran out_nominal find v(hold_out) at={strobe - 10e-9:.6e}
meas tran level_v find v(level) at={strobe - 10e-9:.6e}
let above_mv = 1000*(level_v - out_nominal)
set above_mv = $&above_mv
let hold_gain = (out_nominal - $out_up)/(0.01*$amp*$output)
set hold_gain = $&hold_gain
set hold = $&hold_v
destroy all

* differential 1 mV either way about the hold level
save xgain.an xgain.ap xgain.tail
let plus = $hold + 0.0005
let minus = $hold - 0.0005
alter vgainp dc = plus
alter vgainn dc = minus
op
let up = v(xgain.an) - v(xgain.ap)
let tail_mv = 1000*v(xgain.tail)
let drain_mv = 500*(v(xgain.an) + v(xgain.ap))
set up = $&up
set tail_mv = $&tail_mv
set drain_mv = $&drain_mv
destroy all
alter vgainp dc = minus
alter vgainn dc = plus
op
let down = v(xgain.an) - v(xgain.ap)
let gain = ($up - down)/0.002
let hold_mv = 1000*$hold
let tail_mv = $tail_mv
let drain_mv = $drain_mv
let hold_gain = $hold_gain
let above_mv = $above_mv
print hold_gain above_mv hold_mv gain tail_mv drain_mv
.endc
.end
"""


def run(job):
    corner, build = job
    folder = build / corner["name"]
    log, failed = run_deck(folder, deck(corner))
    if failed:
        return None, f"ngspice failed at {corner['name']}; see {folder / 'run.log'}"
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            return None, f"no {name} at {corner['name']}; see {folder / 'run.log'}"
        found[name] = float(match.group(1))
    return found, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold,fast_hot")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", default=str(ROOT / "build/detection_gains"))
    arguments = parser.parse_args()

    table = corner_table()
    names = arguments.corners.split(",")
    build = Path(arguments.build)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, [(table[name], build) for name in names]))

    rule = "============  ==========  ==========  ==========  ==========  ==========  =========="
    lines = [rule, "Corner        Hold gain   Level (mV)  Strobe (mV) Gain        Tail (mV)   Drains (mV)", rule]
    errors = []
    for name, (found, error) in zip(names, results):
        if error:
            errors.append(error)
            lines.append(f"{name:<12}  failed")
            continue
        lines.append(f"{name:<12}  {found['hold_gain']:<10.2f}  {found['above_mv']:<10.0f}  {found['hold_mv']:<10.0f}  {abs(found['gain']):<10.1f}  {found['tail_mv']:<10.0f}  {found['drain_mv']:.0f}")
    lines.append(rule)
    print("\n".join(lines))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
