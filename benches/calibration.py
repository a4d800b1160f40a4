#!/usr/bin/env python3
"""Whole-circuit calibration bench: leewaytune from en to ready, then the slave's AC at the final tune."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import ROOT, includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import MIM_10PF, shorts  # noqa: E402
from measure.corner import MeasurementError, corner_error_pct, corner_hz, first_rise, window_average  # noqa: E402
from measure.shape import fit_lowpass  # noqa: E402

PARENTS = ["rmos", "biquad", "master", "leewaytune"]
EN_RISE = 2e-6
CLOCK = 1e-6
SETTLE_AFTER_READY = 30e-6
READY_BUDGET = 300e-6
TONE_PHASE_DEG = float(os.environ.get("SIGNOFF_TONE_DEG", "18"))
TONE_DELAY = float(os.environ.get("SIGNOFF_TONE_DELAY_US", "0")) * 1e-6
HOLD_RUN = 200e-6
STOPBAND_HZ = (1e6, 10e6, 20e6, 50e6)
CODE_PINS = ["code4", "code3", "code2", "code1", "code0"]
TRIM_PINS = ["trim3", "trim2", "trim1", "trim0"]
FINE_DECISIONS = 5
SETTLE_CLOCKS = 5


def columns(path, count):
    """The y columns of an ngspice wrdata file with a shared scale (set wr_singlescale)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1:
        sys.exit(f"{path} has {data.shape[1]} columns, not {count + 1}")
    return data[:, 0], [data[:, index + 1] for index in range(count)]


def transient(folder, header, netlist, vdd):
    stop = EN_RISE + READY_BUDGET + SETTLE_AFTER_READY - 20e-6
    vvp = ROOT / "build" / "cal_ctrl.vvp"
    if not vvp.exists():
        sys.exit(f"{vvp} is missing; run make cosim first")
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    probes = ["v(vtune)", "v(ready)", "v(latch)", *(f"v({pin})" for pin in CODE_PINS + TRIM_PINS), "i(vsupply)"]
    text = f"""* leewaytune calibration, whole circuit from en
{includes(header, netlist, PARENTS)}
.model cal_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["./cal_ctrl.vvp"])

* Trapezoidal integration stopped with a time step too small after clock edges, and gear
* alone at aux decisions. A 1 TOhm shunt on every node gives floating plates a DC path.
.options method=gear reltol=2e-3 rshunt=1e12 klu

* supply and bias from the bench
* The bias pin carries 1 pF of pad and wire. Without it slow_cold stopped at 27.0 us with the
* time step collapsed on ibias; with it the same corner still stops there at 59.0 us.
vsupply vdd 0 pwl(0 0 1u {vdd})
iref 0 ibias 10u
cibias ibias 0 1p
vclk clks 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks clk 100
ven ens 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 2e-9} {vdd})
ren ens en 100

* signal input idle at the common mode, tone at 200 kHz, 1 kOhm per side
vcmin cmin 0 {vdd / 4}
rinp cmin inp 1k
rinn cmin inn 1k
vtonep tps 0 sin({vdd / 4} 0.1 200k {TONE_DELAY} 0 {TONE_PHASE_DEG})
vtonen tns 0 sin({vdd / 4} -0.1 200k {TONE_DELAY} 0 {TONE_PHASE_DEG})
rtonep tps tonep 1k
rtonen tns tonen 1k

xtop vdd 0 inp inn tonep tonen clk en ibias outp outn vcm ready {' '.join(CODE_PINS)} {' '.join(TRIM_PINS)} leewaytune
coutp outp 0 2p
coutn outn 0 2p
cvcm vcm 0 1p

.tran 5n {stop} 0 5n uic
.control
* ngspice drops trtol to 1 in any deck with XSPICE devices, and we put back its default of 7.
* On the master alone the decision inputs then follow the maximum step, 3 mV off a 2 ns
* reference at 20 ns and 0.5 mV at 5 ns. trtol 7 with a 20 ns step stopped slow_cold at 25 us.
set xtrtol=7
set wr_singlescale
save v(xtop.vtune) v(ready) v(xtop.latch) {' '.join(f'v({pin})' for pin in CODE_PINS + TRIM_PINS)} i(vsupply)
run
wrdata transient.txt v(xtop.vtune) v(ready) v(xtop.latch) {' '.join(f'v({pin})' for pin in CODE_PINS + TRIM_PINS)} i(vsupply)
rusage totiter
.endc
.end
"""
    run(folder, "transient", text)
    return columns(folder / "transient.txt", len(probes))


def held(folder, header, netlist, vdd, code, trim):
    """vtune that the master settles to with the bank and trim held, as after ready."""
    levels = shorts(trim, vdd)
    bank = [vdd if (code >> bit) & 1 else 0 for bit in range(5)]
    text = f"""* leewaytune master and slave with the codes held
{includes(header, netlist, PARENTS)}
.options method=gear reltol=2e-3 rshunt=1e12 klu

* supply and bias, with the bias pin's 1 pF as in the calibration transient
vsupply vdd 0 {vdd}
iref 0 ibias 10u
cibias ibias 0 1p
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb 0 vcm vref vtop iboa1 iboa2 ibint ibfol ibbt ibbr ibpdo ibpdr ibcmp ibaux pdlevel vdd 0 bias
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap

* integrator reset, then the loop closed at the held codes
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vbyp byp 0 0
vsh0 sh0 0 {levels[0]}
vsh1 sh1 0 {levels[1]}
vsh2 sh2 0 {levels[2]}
vsh3 sh3 0 {levels[3]}
vb0 b0 0 {bank[0]}
vb1 b1 0 {bank[1]}
vb2 b2 0 {bank[2]}
vb3 b3 0 {bank[3]}
vb4 b4 0 {bank[4]}
vhalf half 0 {vdd}
vcref cref 0 0
xmaster vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr
+ hold href vdd 0 master

* slave idle on its signal input, as the master's load
vmux mux 0 0
vmuxb muxb 0 {vdd}
vcmin cmin 0 {vdd / 4}
rinp cmin inp 1k
rinn cmin inn 1k
vtp tonep 0 {vdd / 4}
vtn tonen 0 {vdd / 4}
xslave inp inn tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm iboa1 iboa2 vdd 0 biquad
coutp outp 0 2p
coutn outn 0 2p

.control
* the calibration transient's maximum step, so held and calibrated runs compare
tran 5n {HOLD_RUN} 0 5n uic
meas tran tune_early avg v(vtune) from={HOLD_RUN - 40 * CLOCK} to={HOLD_RUN - 20 * CLOCK}
meas tran tune_late avg v(vtune) from={HOLD_RUN - 20 * CLOCK} to={HOLD_RUN}
.endc
.end
"""
    found = values(run(folder, "held", text))
    if not all(name in found for name in ("tune_early", "tune_late")):
        sys.exit("the held-code deck printed no vtune")
    print(f"tune_settling_mv = {(found['tune_late'] - found['tune_early']) * 1e3:.3f}")
    return found["tune_late"]


def ac(folder, header, netlist, vdd, vtune, trim):
    levels = shorts(trim, vdd)
    text = f"""* leewaytune slave response at the calibrated tune
{includes(header, netlist, PARENTS)}

* KLU: with the default solver the extracted core's couplings made the sweep about 40 times
* slower, for the same response within a few ppm.
.options klu

vsupply vdd 0 {vdd}
iref 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb 0 vcm vref vtop iboa1 iboa2 ibint ibfol ibbt ibbr ibpdo ibpdr ibcmp ibaux pdlevel vdd 0 bias
vtune vtune 0 {vtune}
vsh0 sh0 0 {levels[0]}
vsh1 sh1 0 {levels[1]}
vsh2 sh2 0 {levels[2]}
vsh3 sh3 0 {levels[3]}
vmux mux 0 0
vmuxb muxb 0 {vdd}

* differential drive through 1 kOhm per side, tone pins idle
vinp sp 0 dc {vdd / 4} ac 0.5
vinn sn 0 dc {vdd / 4} ac 0.5 180
rinp sp inp 1k
rinn sn inn 1k
vtp tonep 0 {vdd / 4}
vtn tonen 0 {vdd / 4}
xslave inp inn tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm iboa1 iboa2 vdd 0 biquad
coutp outp 0 2p
coutn outn 0 2p

* R1 replica at the final trim, whole and with its NMOS bypassed, for rho and the overdrive
vrs rsa rsb dc 0 ac 1
vrsb rsb 0 {vdd / 4}
xrs rsa rsb vtune sh0 sh1 sh2 sh3 0 0 rmos units=7
vrq rqa rqb dc 0 ac 1
vrqb rqb 0 {vdd / 4}
xrq rqa rqb vtune sh0 sh1 sh2 sh3 vdd 0 rmos units=7

* poly at trim 8 and 10 pF of MIM, for the trim rule
vrp rpa rpb dc 0 ac 1
vrpb rpb 0 {vdd / 4}
xrp rpa rpb vtune vdd vdd vdd 0 vdd 0 rmos units=7
vcp cpa 0 dc 0 ac 1
{MIM_10PF}

.control
set wr_singlescale
op
let vov_mv = 1000*(v(vtune) - v(rsb) - @n.xrs.xtri.nsg13_lv_nmos[vth])
echo "vov_mv = $&vov_mv"
ac lin 1 1k 1k
let rho = 1 - mag(i(vrs))/mag(i(vrq))
echo "rho = $&rho"
let rtarget = 1/(2*pi*200k*mag(i(vcp))/(2*pi*1k))
let trim_rule = (0.85*rtarget*mag(i(vrp)) - 0.72)/0.035
echo "trim_rule = $&trim_rule"
ac dec 100 1k 50meg
let gain = mag(v(outp) - v(outn))
let arg = phase(v(outp) - v(outn))
wrdata response.txt gain arg
.endc
.end
"""
    output = run(folder, "response", text)
    found = values(output)
    for name in ("vov_mv", "rho", "trim_rule"):
        if name not in found:
            sys.exit(f"the response deck printed no {name}")
        print(f"{name} = {found[name]:.3f}")
    frequency, (gain, _) = columns(folder / "response.txt", 2)
    return frequency, gain


def stopband(frequency, gain):
    """Gain against DC at the stopband points of the datasheet."""
    level = 20 * np.log10(gain / gain[0])
    for point in STOPBAND_HZ:
        if not frequency[0] <= point <= frequency[-1]:
            sys.exit(f"the response does not reach {point / 1e6:g} MHz")
        value = np.interp(np.log10(point), np.log10(frequency), level)
        print(f"stop_{point / 1e6:g}mhz_db = {value:.2f}")


def settling(time, vtune, latch, vdd):
    """Largest change of vtune's one-clock average over the last SETTLE_CLOCKS before each rise
    of the main latch clock, and the largest peak-to-peak of vtune itself there."""
    # vtune dips by about 2 mV for 150 ns after every falling clock edge (the vtop buffer's kick
    # through the replica's gates), so the settling is read from one-clock averages.
    high = latch > vdd / 2
    rises = time[1:][high[1:] & ~high[:-1]]
    if len(rises) != FINE_DECISIONS:
        sys.exit(f"the main latch clock rose {len(rises)} times, not {FINE_DECISIONS}")
    swings, ripples = [], []
    for index, rise in enumerate(rises):
        means = [window_average(time, vtune, rise - (clock + 1) * CLOCK, rise - clock * CLOCK)
                 for clock in range(SETTLE_CLOCKS)]
        window = (time >= rise - SETTLE_CLOCKS * CLOCK) & (time <= rise)
        swings.append(1e3 * (max(means) - min(means)))
        ripples.append(1e3 * (vtune[window].max() - vtune[window].min()))
        print(f"fine{index}_us = {(rise - EN_RISE) * 1e6:.2f}")
        print(f"fine{index}_settle_mv = {swings[-1]:.3f}")
        print(f"fine{index}_ripple_mv = {ripples[-1]:.3f}")
    return max(swings), max(ripples)


def bits(values, vdd):
    code = 0
    for value in values:
        if min(abs(value), abs(value - vdd)) > 0.2 * vdd:
            sys.exit(f"a code pin sits at {value:.3f} V, neither 0 nor 1")
        code = 2 * code + (value > vdd / 2)
    return code


def held_main(folder, header, netlist, vdd):
    code, trim = (int(float(os.environ[name])) for name in ("SIGNOFF_HOLD_CODE", "SIGNOFF_HOLD_TRIM"))
    if not (0 <= code < 32 and 0 <= trim < 16):
        sys.exit(f"held code {code} or trim {trim} is out of range")
    print(f"code = {code}")
    print(f"trim = {trim}")
    tune = held(folder, header, netlist, vdd, code, trim)
    print(f"vtune_v = {tune:.4f}")
    frequency, gain = ac(folder, header, netlist, vdd, tune, trim)
    corner = corner_hz(frequency, gain)
    print(f"corner_khz = {corner / 1e3:.3f}")
    print(f"corner_error_pct = {corner_error_pct(corner):.3f}")
    stopband(frequency, gain)
    return 0


def main():
    folder, header, netlist, vdd = signoff_files()
    if "SIGNOFF_HOLD_CODE" in os.environ:
        return held_main(folder, header, netlist, vdd)
    print(f"tone_deg = {TONE_PHASE_DEG:g}")
    print(f"tone_delay_us = {TONE_DELAY * 1e6:g}")

    time, (vtune, ready, latch, *pins, supply) = transient(folder, header, netlist, vdd)
    print(f"transient_cpu_min = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    code = bits([pin[-1] for pin in pins[:5]], vdd)
    trim = bits([pin[-1] for pin in pins[5:]], vdd)
    print(f"code = {code}")
    print(f"trim = {trim}")
    try:
        ready_at = first_rise(time, ready, vdd / 2, after=EN_RISE)
    except MeasurementError:
        print("ready never rose; no corner, ready time or current is measured")
        return 1
    print(f"ready_us = {(ready_at - EN_RISE) * 1e6:.3f}")
    settle, ripple = settling(time, vtune, latch, vdd)
    print(f"settle_mv = {settle:.3f}")
    print(f"ripple_mv = {ripple:.3f}")
    end = time[-1]
    print(f"idd_ready_ua = {-window_average(time, supply, ready_at + 2e-6, end) * 1e6:.2f}")
    tune = window_average(time, vtune, end - 20 * CLOCK, end)
    print(f"vtune_v = {tune:.4f}")

    frequency, gain = ac(folder, header, netlist, vdd, tune, trim)
    corner = corner_hz(frequency, gain)
    print(f"corner_khz = {corner / 1e3:.3f}")
    print(f"dc_gain = {gain[0]:.5f}")
    f0, q, _ = fit_lowpass(frequency, gain)
    print(f"f0_fit_khz = {f0 / 1e3:.3f}")
    print(f"q_fit = {q:.4f}")
    print(f"corner_error_pct = {corner_error_pct(corner):.3f}")
    stopband(frequency, gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
