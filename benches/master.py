#!/usr/bin/env python3
"""Master bench: integrator loop gain in the transfer phase, then a bank-code step in transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import includes, run, signoff_files, values  # noqa: E402

PARENTS = ["rmos", "master"]

BIAS = """vsupply vdd 0 {vdd}
iref 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb vdd vcm vref vtop ib1 ib2 ibint ibfol ibbt ibbr ib3 ibpdr ibcmp ibaux pdlevel vdd 0 bias
rload1 vdd ibpdr 20k
rload2 vdd ibcmp 20k
rload3 vdd ibaux 20k
"""

# The bank and the replica load the virtual ground as in p1. The replica's far end goes to the
# buffered vref, an AC ground like vtop, so no DC current needs a path round the integrator, and
# 10 MOhm with a 0.4 V source sets the output near its lock level with a pole far below crossover.
LOOP = """xlbr vref lref lref ib3 vdd 0 opamp_int
xloa lref lvg loa ib1 vdd 0 opamp_int
vbreak lout loa dc 0 ac 1
xlcint lvg lout cap_cmim w=36.45u l=36.45u
xlrep lref lvg ltune vdd vdd vdd 0 0 0 rmos units=28
vltune ltune 0 0.75
xlbank lref lvg 0 0 0 0 vdd 0 0 0 cap_bank
xlhold lout 0 cap_cmim w=18.2u l=18.2u
rfb lout lmid 10meg
vlevel lmid lvg 0.4
rload4 vdd ib2 20k
rload5 vdd ibint 20k
rload6 vdd ibfol 20k
rload7 vdd ibbt 20k
rload8 vdd ibbr 20k
"""

# Lock at code 16 and trim 8, then 8 LSB (5 %) more bank at 40.5 us.
STEP = """vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vsh3 sh3 0 0
vsh2 sh2 0 {vdd}
vsh1 sh1 0 {vdd}
vsh0 sh0 0 {vdd}
vbyp byp 0 0
vb4 b4 0 {vdd}
vb3 b3 0 pwl(0 0 40.5u 0 40.502u {vdd})
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr intout vdd 0 master
cgates vtune 0 10p
rload4 vdd ib1 20k
rload5 vdd ib2 20k
rload6 vdd ib3 20k
"""


def main():
    folder, header, netlist, vdd = signoff_files()
    head = includes(header, netlist, PARENTS)

    loop = run(folder, "loop", f"""* master integrator loop in the transfer phase
{head}
{BIAS.format(vdd=vdd)}
{LOOP}
.control
ac dec 50 1k 1g
let loop = -v(loa)/v(lout)
let loop_mag = mag(loop)
meas ac crossover when loop_mag=1 fall=1
let phase_deg = 180/pi*cph(loop)
meas ac phase_at find phase_deg at=crossover
let pm_deg = 180 + phase_at
print pm_deg
.endc
.end
""")
    found = values(loop)
    if "pm_deg" not in found:
        sys.exit("the loop deck printed no phase margin")
    print(f"crossover_mhz = {found['crossover'] / 1e6:.3f}")
    print(f"pm_deg = {found['pm_deg']:.2f}")

    # The hold node moves once a clock, so its step carries none of vtune's ripple.
    step = run(folder, "step", f"""* master bank-code step
{head}
{BIAS.format(vdd=vdd)}
{STEP.format(vdd=vdd)}
.control
tran 10n 80u uic
meas tran before avg v(xm.hold) from=35u to=40u
meas tran after avg v(xm.hold) from=75u to=80u
meas tran peak max v(xm.hold) from=40.5u to=80u
meas tran vtune_after avg v(vtune) from=75u to=80u
.endc
.end
""")
    found = values(step)
    if not all(name in found for name in ("before", "after", "peak")):
        sys.exit("the step deck printed no hold levels")
    rise = found["after"] - found["before"]
    if rise <= 1e-3:
        sys.exit(f"the code step moved the hold by {rise * 1e3:.2f} mV only, too little to judge an overshoot")
    print(f"step_mv = {rise * 1e3:.2f}")
    print(f"vtune_v = {found['vtune_after']:.4f}")
    print(f"overshoot_pct = {100 * (found['peak'] - found['after']) / rise:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
