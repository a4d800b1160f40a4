#!/usr/bin/env python3
"""Trip error of the detectors and comparator over one tone period of release delay, nominal devices."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["peak_detector", "divider", "comparator", "bias"]
LIMITS = ROOT / "signoff/leewaytune.limits.toml"

PERIOD = 5e-6
OUTPUT_PEAK = 42.5e-6
STEP = 0.25e-6
RELEASES = 20
WINDOW = 10e-6
STROBE_AFTER_FREEZE = 0.5e-6
STROBE_HIGH = 1e-6
LATCH_AFTER_STROBE = 0.5e-6
READ_AFTER_STROBE = 1.05e-6
BRACKET_PCT = 4.0
BISECTIONS = 7
GOAL_PCT = 0.5
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*(Error|ERROR|Fatal)\b|failed!|not available", re.M)


def corner_table():
    corners = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        corners[corner["name"]] = corner
    return corners


def header(corner):
    """Model sections, temperature and supply of a nominal run at this corner."""
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    lines = [
        f"* nominal devices at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def edge(time):
    return f"{time:.6e} "


def deck(corner, release, step, bisections):
    """A deck that bisects on the decision for one release time and prints trip_pct."""
    freeze = release + WINDOW
    strobe = freeze + STROBE_AFTER_FREEZE
    read = strobe + READ_AFTER_STROBE
    latch = strobe + LATCH_AFTER_STROBE
    inside = strobe + STROBE_HIGH - 10e-9
    rise = 1e-9
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS)
    return f"""detection sweep, written by benches/detection_sweep.py: release {1e6 * (release - OUTPUT_PEAK):.3f} us after the output peak
{header(corner)}
.include {STDCELLS}
{cells}
.options method=gear reltol=1e-4

.param vcm={{vdd/4}}
.param amp_out=0.071

* tone through 1 kohm per side, divider turned round to put its tap in phase with tonen
vtonep tonep_source 0 dc {{vcm}} sin({{vcm}} 0.1 200k 0 0 0) ac 1
vtonen tonen_source 0 dc {{vcm}} sin({{vcm}} 0.1 200k 0 0 180) ac 1 180
rtonep tonep_source tonep 1k
rtonen tonen_source tonen 1k
xdivider tonen tonep tap outn outn_matched 0 divider

* output path lagging 90 degrees into 2 pF, outn at its minimum at {1e6 * OUTPUT_PEAK:g} us
vout out_source 0 dc {{vcm+amp_out}} sin({{vcm}} {{amp_out}} 200k 0 0 90) ac 1
rout out_source outn 1k
cload outn 0 2p

* sequence through standard cells
vrst rst_source 0 pwl(0 {{vdd}} {edge(release)}{{vdd}} {edge(release + rise)}0 {edge(read)}0 {edge(read + rise)}{{vdd}})
vacq acq_source 0 pwl(0 0 {edge(release)}0 {edge(release + rise)}{{vdd}} {edge(freeze)}{{vdd}} {edge(freeze + rise)}0)
vpre pre_source 0 pwl(0 0 {edge(strobe)}0 {edge(strobe + rise)}{{vdd}} {edge(strobe + STROBE_HIGH)}{{vdd}} {edge(strobe + STROBE_HIGH + rise)}0)
vlat lat_source 0 pwl(0 0 {edge(latch)}0 {edge(latch + rise)}{{vdd}} {edge(strobe + STROBE_HIGH)}{{vdd}} {edge(strobe + STROBE_HIGH + rise)}0)
xrst rst rst_source vdd 0 sg13g2_buf_1
xrstb rstb rst_source vdd 0 sg13g2_inv_1
xacq acq acq_source vdd 0 sg13g2_buf_1
xacqb acqb acq_source vdd 0 sg13g2_inv_1
xpre pre pre_source vdd 0 sg13g2_buf_1
xlat lat lat_source vdd 0 sg13g2_buf_1

vdd vdd 0 {{vdd}}
* bias block for the mirrors and the shared reset level, unused outputs on vdd
ibias 0 ibias 10u
xbias ibias vdd 0 vdd vcm vref vtop vdd vdd vdd vdd vdd vdd ib_out ib_ref ib_cmp vdd level vdd 0 bias

xref tap hold_ref rst rstb acq acqb level ib_ref vdd 0 peak_detector
xout outn_matched hold_out rst rstb acq acqb level ib_out vdd 0 peak_detector
xcmp hold_ref hold_out pre lat decision ib_cmp vdd 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

.control
save tonep tonen outn
ac lin 1 200k 200k
let pin_gain = vecmax(mag(v(tonep)-v(tonen))/2)
let out_gain = vecmax(mag(v(outn)))
let ref_amp = 0.1*pin_gain/sqrt(2)
let low = ref_amp/out_gain*(1 - {BRACKET_PCT / 100})
let high = ref_amp/out_gain*(1 + {BRACKET_PCT / 100})
set ref_amp = $&ref_amp
set out_gain = $&out_gain
set low = $&low
set high = $&high

* bisection kept in shell variables, because every tran opens a new plot
save decision hold_ref hold_out vdd xcmp.op xcmp.om xcmp.ap xcmp.an
set flips = 0
repeat {bisections}
  let mid = ($low + $high)/2
  set mid = $&mid
  alterparam amp_out = $mid
  reset
  tran {step:.3e} {read + 50e-9:.6e} 0 {step:.3e}
  let finish = time[length(time) - 1]
  if finish < {read:.6e}
    echo "error: the transient stopped before the read"
    quit 1
  end
  let gap = (v(xcmp.op) - v(xcmp.om))^2
  meas tran decided when gap=0.36 rise=1 from={latch:.6e}
  let decide_ns = 1e9*(decided - {latch:.6e})
  if decide_ns > {1e9 * (STROBE_HIGH - LATCH_AFTER_STROBE - 10e-9):.1f}
    echo "error: no decision within the strobe"
    quit 1
  end
  meas tran inside find v(decision) at={inside:.6e}
  meas tran after find v(decision) at={read:.6e}
  meas tran hold_ref_v find v(hold_ref) at={strobe - 10e-9:.6e}
  meas tran hold_out_v find v(hold_out) at={strobe - 10e-9:.6e}
  let level = after - 0.5*v(vdd)[0]
  let early = inside - 0.5*v(vdd)[0]
  if level*early < 0
    echo "error: the decision changed after the strobe's high phase"
    quit 1
  end
  let held_mv = 1000*(hold_ref_v - hold_out_v)
  let preamp = v(xcmp.an) - v(xcmp.ap)
  let inputs = v(hold_ref) - v(hold_out)
  meas tran preamp_v find preamp at={latch - 10e-9:.6e}
  meas tran inputs_v find inputs at={latch - 10e-9:.6e}
  meas tran level_v find v(hold_ref) at={latch - 10e-9:.6e}
  let preamp_mv = 1000*preamp_v
  let inputs_mv = 1000*inputs_v
  let level_mv = 1000*level_v
  echo "mid = $mid"
  print held_mv level decide_ns preamp_mv inputs_mv level_mv
  if level > 0
    set high = $mid
    let count = $flips + 1
    set flips = $&count
  else
    set low = $mid
  end
  destroy all
end

let trip_pct = 100*(($low + $high)/2*$out_gain/$ref_amp - 1)
print trip_pct
echo "flips = $flips"
.endc
.end
"""


def run_deck(folder, text):
    """Runs one deck in its own folder with its own .spiceinit; the log, and whether ngspice failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return log, bool(done.returncode or FAILED.search(log))


def run_one(job):
    corner, index, release, step, bisections, build = job
    folder = build / corner["name"] / f"release_{index:02d}"
    log, failed = run_deck(folder, deck(corner, release, step, bisections))
    if failed:
        return None, f"ngspice failed at {corner['name']}, release {index}; see {folder / 'run.log'}"
    try:
        return parse(log, corner, index, bisections, folder)
    except ValueError as error:
        return None, f"{error} at {corner['name']}, release {index}; see {folder / 'run.log'}"


def parse(log, corner, index, bisections, folder):
    trip = re.search(r"^trip_pct\s*=\s*([-+0-9.eE]+)", log, re.M)
    flips = re.search(r"^flips\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not trip or not flips:
        return None, f"no trip_pct at {corner['name']}, release {index}; see {folder / 'run.log'}"
    flips = int(float(flips.group(1)))
    if flips in (0, bisections):
        return None, f"trip point outside +-{BRACKET_PCT} % at {corner['name']}, release {index}"
    steps = [{name: float(number(name, block)) for name in ("decide_ns", "preamp_mv", "inputs_mv", "level_mv")} for block in log.split("mid = ")[1:]]
    if len(steps) != bisections:
        return None, f"{len(steps)} of {bisections} steps printed at {corner['name']}, release {index}"
    widest = max(steps, key=lambda step: abs(step["inputs_mv"]))
    extra = {"gain": -widest["preamp_mv"] / widest["inputs_mv"], "level_mv": widest["level_mv"], "decide_ns": max(step["decide_ns"] for step in steps)}
    return (float(trip.group(1)), extra), None


def number(name, text):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise ValueError(f"{name} missing")
    return found.group(1)


def widest_range(delays, trips):
    """The widest run of consecutive releases, wrapping round the period, where every corner is within the goal."""
    good = [all(abs(trip) <= GOAL_PCT for trip in row) for row in trips]
    if all(good):
        return delays[0], delays[-1], len(delays)
    best = (0, 0)
    for start in range(len(good)):
        length = 0
        while length < len(good) and good[(start + length) % len(good)]:
            length += 1
        if length > best[1]:
            best = (start, length)
    if best[1] == 0:
        return None
    start, length = best
    return delays[start], delays[(start + length - 1) % len(delays)], length


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--releases", default=",".join(str(index) for index in range(RELEASES)), help="indices of 0.25 us steps after the output peak")
    parser.add_argument("--step", type=float, default=5e-9, help="maximum time step")
    parser.add_argument("--bisections", type=int, default=BISECTIONS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--build", default=str(ROOT / "build/detection_sweep"))
    arguments = parser.parse_args()

    table = corner_table()
    names = arguments.corners.split(",")
    indices = [int(index) for index in arguments.releases.split(",")]
    build = Path(arguments.build)
    jobs = [(table[name], index, OUTPUT_PEAK + index * STEP, arguments.step, arguments.bisections, build) for index in indices for name in names]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run_one, jobs))

    errors = [error for _, error in results if error]
    trips = {(job[0]["name"], job[1]): None if found is None else found[0] for job, (found, _) in zip(jobs, results)}
    extras = {}
    for job, (found, _) in zip(jobs, results):
        if found is not None:
            extras.setdefault(job[0]["name"], []).append(found[1])
    delays = [index * STEP * 1e6 for index in indices]
    rows = [[trips[(name, index)] for name in names] for index in indices]
    width = 12
    rule = " ".join(["=" * width] * (len(names) + 1))
    lines = [rule, " ".join(["Release (us)".ljust(width)] + [name.ljust(width) for name in names]), rule]
    for delay, row in zip(delays, rows):
        cells = ["failed" if trip is None else f"{trip:+.2f}" for trip in row]
        lines.append(" ".join([f"{delay:.2f}".ljust(width)] + [cell.ljust(width) for cell in cells]))
    lines.append(rule)
    text = "\n".join(lines)
    print(text)
    for name in names:
        found = extras.get(name, [])
        if found:
            gains = [extra["gain"] for extra in found]
            levels = [extra["level_mv"] for extra in found]
            print(f"{name}: preamp gain {min(gains):.1f} to {max(gains):.1f} at a hold of {min(levels):.0f} to {max(levels):.0f} mV during the strobe, "
                  f"slowest decision {max(extra['decide_ns'] for extra in found):.0f} ns after the latch clock")
    build.mkdir(parents=True, exist_ok=True)
    (build / "table.rst").write_text(f".. made by benches/detection_sweep.py --corners {arguments.corners}\n\n{text}\n")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        sys.exit(1)
    span = widest_range(delays, rows) if len(indices) == RELEASES else None
    if span:
        print(f"within +-{GOAL_PCT} % at every corner from {span[0]:.2f} to {span[1]:.2f} us ({span[2]} releases)")
    elif len(indices) == RELEASES:
        print(f"no release is within +-{GOAL_PCT} % at every corner")


if __name__ == "__main__":
    main()
