#!/usr/bin/env python3
"""Master alone through the calibration's sequence, at simulator settings against a tight reference."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import ROOT, includes, run, signoff_files  # noqa: E402

PARENTS = ["rmos", "master"]
EN_RISE = 2e-6
STOP = 302e-6
TONE_PHASE_DEG = 18
COARSE_DECISIONS = 4
FINE_DECISIONS = 5

# Each setting gives the .options line, the .tran line's step and maximum step, and the control
# lines before the run. xtrtol sets trtol in a deck with XSPICE devices, which ngspice otherwise
# lowers to 1.
SETTINGS = {
    "reference": dict(options="method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7", step="2n", maxstep="2n", control=""),
    "reference_5n": dict(options="method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7", step="5n", maxstep="5n", control=""),
    "bench": dict(options="method=gear reltol=2e-3", step="20n", maxstep="", control=""),
    "xtrtol7": dict(options="method=gear reltol=2e-3", step="20n", maxstep="", control="set xtrtol=7"),
    "xtrtol7_klu": dict(options="method=gear reltol=2e-3 klu", step="20n", maxstep="", control="set xtrtol=7"),
    "xtrtol7_max50": dict(options="method=gear reltol=2e-3", step="20n", maxstep="50n", control="set xtrtol=7"),
    "xtrtol7_max100_klu": dict(options="method=gear reltol=2e-3 klu", step="20n", maxstep="100n", control="set xtrtol=7"),
    "xtrtol7_klu_rel5e3": dict(options="method=gear reltol=5e-3 klu", step="20n", maxstep="", control="set xtrtol=7"),
    "rel1e4_x30_klu": dict(options="method=gear reltol=1e-4 klu", step="20n", maxstep="", control="set xtrtol=30"),
    "x7_klu_max5n": dict(options="method=gear reltol=2e-3 klu", step="5n", maxstep="5n", control="set xtrtol=7"),
}

# The fine decisions come from the slave's comparator, which is not here. A fixed answer walks the
# bank along the code path that tt took (16, 24, 20, 18, 19 to code 19), changing at cycle 100 of
# each 40-cycle step, well clear of every read. Cycle n starts at 3.5 us + n us.
CMP = "pwl(0 0 143.5u 0 143.502u {vdd} 223.5u {vdd} 223.502u 0)"

PROBES = ["v(hold)", "v(href)", "v(vtune)", "v(alatch)", "v(latch)", "v(code4)", "v(code3)", "v(code2)",
          "v(code1)", "v(code0)", "v(sh3)", "v(sh2)", "v(sh1)", "v(sh0)"]


def deck(header, netlist, vdd, setting):
    maxstep = f" 0 {setting['maxstep']}" if setting["maxstep"] else ""
    return f"""* leewaytune master alone through the calibration sequence
{includes(header, netlist, PARENTS)}
.model cal_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["./cal_ctrl.vvp"])
.options {setting['options']} rshunt=1e12

vsupply vdd 0 pwl(0 0 1u {vdd})
iref 0 ibias 10u
cibias ibias 0 1p
vclk clks 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 2e-9} {vdd})
ren ens en 100
vcmp cmpout 0 {CMP.format(vdd=vdd)}

* tone at 200 kHz, 1 kOhm per side, for the phase finder
vtonep tps 0 sin({vdd / 4} 0.1 200k 0 0 {TONE_PHASE_DEG})
vtonen tns 0 sin({vdd / 4} -0.1 200k 0 0 {TONE_PHASE_DEG})
rtonep tps tonep 1k
rtonen tns tonen 1k

* bias, clock and master as in the top level, slave gates on vtune
xinen enb en vdd 0 sg13g2_inv_1
xbias ibias en enb calon vcm vref vtop iboa1 iboa2 ibint ibfol ibbt ibbr ibpdo ibpdr ibcmp ibaux pdlevel vdd 0 bias
rload1 vdd iboa1 20k
rload2 vdd iboa2 20k
rload3 vdd ibpdo 20k
rload4 vdd ibpdr 20k
rload5 vdd ibcmp 20k
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
xmaster vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb code0 code1 code2 code3 code4 half cref ibint ibfol ibbt ibbr
+ hold href vdd 0 master
cgates vtune 0 13p

* aux comparator
xlagrp tonep tlagp 0 rppd w=0.5u l=76u
xlagrn tonen tlagn 0 rppd w=0.5u l=76u
xamux hold href tlagp tlagn auxsel auxselb auxp auxn vdd 0 cmp_mux
xaux auxp auxn astrobe alatch auxout ibaux vdd 0 comparator

* logic
.model lw_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model lw_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
abin [clk en cmpout auxout] [dclk den dcmp daux] lw_adc
acal [dclk den dcmp daux] [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcref dtrim3 dtrim2 dtrim1 dtrim0 dready
+ dmux dbyp drst dlock dauxsel dpdrst dpdacq dstrobe dastrobe dcalon dlatch dalatch] cal_ctrl_cosim
about [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcref dtrim3 dtrim2 dtrim1 dtrim0 dready dmux dbyp drst dlock
+ dauxsel dpdrst dpdacq dstrobe dastrobe dcalon dlatch dalatch] [lcode4 lcode3 lcode2 lcode1 lcode0 lhalf lcref ltrim3 ltrim2
+ ltrim1 ltrim0 lready lmux lbyp lrst llock lauxsel lpdrst lpdacq lstrobe lastrobe lcalon llatch lalatch] lw_dac
xdb4 code4 lcode4 vdd 0 sg13g2_buf_1
xdb3 code3 lcode3 vdd 0 sg13g2_buf_1
xdb2 code2 lcode2 vdd 0 sg13g2_buf_1
xdb1 code1 lcode1 vdd 0 sg13g2_buf_1
xdb0 code0 lcode0 vdd 0 sg13g2_buf_1
xdhalf half lhalf vdd 0 sg13g2_buf_1
xdcref cref lcref vdd 0 sg13g2_buf_1
xds3 sh3 ltrim3 vdd 0 sg13g2_inv_2
xds2 sh2 ltrim2 vdd 0 sg13g2_inv_2
xds1 sh1 ltrim1 vdd 0 sg13g2_inv_2
xds0 sh0 ltrim0 vdd 0 sg13g2_inv_2
xdbyp byp lbyp vdd 0 sg13g2_buf_1
xdrst rst lrst vdd 0 sg13g2_buf_1
xdrstb rstb lrst vdd 0 sg13g2_inv_1
xdlock lock llock vdd 0 sg13g2_buf_1
xdsel auxsel lauxsel vdd 0 sg13g2_buf_1
xdselb auxselb lauxsel vdd 0 sg13g2_inv_1
xdastb astrobe lastrobe vdd 0 sg13g2_buf_1
xdlat latch llatch vdd 0 sg13g2_buf_1
xdalat alatch lalatch vdd 0 sg13g2_buf_1
xdcal calon lcalon vdd 0 sg13g2_buf_1
cwsh3 sh3 0 20f
cwsh2 sh2 0 20f
cwsh1 sh1 0 20f
cwsh0 sh0 0 20f
cwvt vtune 0 30f

.tran {setting['step']} {STOP}{maxstep} uic
.control
{setting['control']}
set wr_singlescale
save {' '.join(PROBES)}
run
wrdata sequence.txt {' '.join(PROBES)}
rusage totiter
.endc
.end
"""


def crossings(time, wave, level):
    """Instants at which a wave rises through level, by linear interpolation."""
    above = wave > level
    found = np.flatnonzero(~above[:-1] & above[1:])
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in found]


def figures(path, vdd):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(PROBES) + 1:
        sys.exit(f"{path} has {data.shape[1]} columns, not {len(PROBES) + 1}")
    time = data[:, 0]
    wave = dict(zip(PROBES, data[:, 1:].T))
    reads = crossings(time, wave["v(alatch)"], vdd / 2)
    latches = crossings(time, wave["v(latch)"], vdd / 2)
    if len(reads) < COARSE_DECISIONS or len(latches) != FINE_DECISIONS:
        sys.exit(f"{len(reads)} aux reads and {len(latches)} fine latches, not {COARSE_DECISIONS}+ and {FINE_DECISIONS}")
    gap = wave["v(hold)"] - wave["v(href)"]
    coarse = [1e3 * np.interp(at, time, gap) for at in reads[:COARSE_DECISIONS]]
    fine = [1e3 * np.interp(at, time, wave["v(vtune)"]) for at in latches]
    code = sum(int(wave[f"v(code{bit})"][-1] > vdd / 2) << bit for bit in range(5))
    trim = sum(int(wave[f"v(sh{bit})"][-1] < vdd / 2) << bit for bit in range(4))
    return coarse, fine, code, trim, len(time)


def main():
    folder, header, netlist, vdd = signoff_files()
    vvp = ROOT / "build" / "cal_ctrl.vvp"
    if not vvp.exists():
        sys.exit(f"{vvp} is missing; run make cosim first")
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    names = os.environ.get("SEQUENCE_SETTINGS", "reference,bench,xtrtol7_klu,x7_klu_max5n").split(",")
    reference = None
    failed = []
    for name in names:
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            run(folder, f"sequence_{name}", deck(header, netlist, vdd, SETTINGS[name]))
        except SystemExit as error:
            print(f"{name}: {error}")
            failed.append(name)
            continue
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        (folder / "sequence.txt").rename(folder / f"sequence_{name}.txt")
        coarse, fine, code, trim, points = figures(folder / f"sequence_{name}.txt", vdd)
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_points = {points}")
        print(f"{name}_code = {code}")
        print(f"{name}_trim = {trim}")
        for index, level in enumerate(coarse):
            print(f"{name}_coarse{index}_mv = {level:.3f}")
        for index, level in enumerate(fine):
            print(f"{name}_fine{index}_mv = {level:.3f}")
        if reference is None:
            reference = (coarse, fine)
            continue
        error = max(abs(a - b) for a, b in zip(coarse + fine, reference[0] + reference[1]))
        print(f"{name}_error_mv = {error:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
