#!/usr/bin/env python3
"""Master bench: integrator loop gain in the transfer phase, then a bank-code step in transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import nearest, shorts, trim_rule  # noqa: E402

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

# The bank and the replica load the virtual ground as in p1, and the ramp compensation sits at the
# op-amp's reference as in the master. The replica's far end goes to the buffered vref, an AC ground
# like vtop, so no DC current needs a path round the integrator, and 10 MOhm with a 0.4 V source
# sets the output near its lock level with a pole far below crossover.
LOOP = """xlbr vref lref lref ib3 vdd 0 opamp_ref
xloa lri lvg loa ib1 vdd 0 opamp_int
xlcd lout lri cap_cmim w=5.5u l=5.5u
xlrd lri lref 0 rppd w=0.5u l=295u
xlcg lri 0 cap_cmim w=14.1u l=14.1u
vbreak lout loa dc 0 ac 1
xlcint lvg lout cap_cmim w=36.45u l=36.45u
vlsh0 lsh0 0 {sh0}
vlsh1 lsh1 0 {sh1}
vlsh2 lsh2 0 {sh2}
vlsh3 lsh3 0 {sh3}
xlrep lvg lref ltune lsh0 lsh1 lsh2 lsh3 0 0 rmos_replica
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

# Lock at code 16, then 8 LSB (5 %) more bank at 45.5 us. At slow_hot, the slowest corner, the
# hold's average over 40 to 45 us is 9 mV above the settled lock and its average 45 us after the
# step 2.2 mV below the settled level, so the step reads 78 mV where 89 mV settle. A response that
# does not overshoot still reads near zero, and at the corners that do the loop is 3 to 4 times
# faster. The windows were 55 and 80 us long, and the bench took 8.5 CPU minutes a corner.
STEP = """vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vsh3 sh3 0 {sh3}
vsh2 sh2 0 {sh2}
vsh1 sh1 0 {sh1}
vsh0 sh0 0 {sh0}
vbyp byp 0 0
vb4 b4 0 {vdd}
vb3 b3 0 pwl(0 0 45.5u 0 45.502u {vdd})
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr hold href vdd 0 master
cgates vtune 0 20p
rload4 vdd ib1 20k
* The step stopped at fast_cold with a time step too small at the bias line, as the whole circuit
* did; the calibration bench's 1 TOhm shunt lets it through.
.options rshunt=1e12
rload5 vdd ib2 20k
rload6 vdd ib3 20k
"""


def step(folder, name, head, vdd, trim):
    """Rise of the hold and its overshoot in percent after the code step, at one trim."""
    levels = dict(zip(("sh0", "sh1", "sh2", "sh3"), shorts(trim, vdd)))
    found = values(run(folder, name, f"""* master bank-code step at trim {trim}
{head}
{BIAS.format(vdd=vdd)}
{STEP.format(vdd=vdd, **levels)}
.control
tran 10n 95u uic
meas tran before avg v(hold) from=40u to=45u
meas tran after avg v(hold) from=90u to=95u
meas tran peak max v(hold) from=45.5u to=95u
meas tran vtune_after avg v(vtune) from=90u to=95u
.endc
.end
"""))
    if not all(key in found for key in ("before", "after", "peak", "vtune_after")):
        sys.exit(f"the {name} deck printed no hold levels")
    rise = found["after"] - found["before"]
    if rise <= 1e-3:
        sys.exit(f"the code step moved the hold by {rise * 1e3:.2f} mV only, too little to judge an overshoot")
    print(f"{name}_vtune_v = {found['vtune_after']:.4f}")
    print(f"{name}_rho = {rho(folder, name + '_rho', head, vdd, trim, found['vtune_after']):.3f}")
    return rise, 100 * (found["peak"] - found["after"]) / rise


def rho(folder, name, head, vdd, trim, vtune):
    """NMOS share of the replica at a trim and tune voltage, across the master's 100 mV."""
    found = values(run(folder, name, f"""* replica share at trim {trim}
{head}
vsupply vdd 0 {vdd}
vtune vtune 0 {vtune}
vsh0 sh0 0 {shorts(trim, vdd)[0]}
vsh1 sh1 0 {shorts(trim, vdd)[1]}
vsh2 sh2 0 {shorts(trim, vdd)[2]}
vsh3 sh3 0 {shorts(trim, vdd)[3]}
vwa wa 0 {vdd / 4 + 0.1}
vwb wb 0 {vdd / 4}
xwhole wb wa vtune sh0 sh1 sh2 sh3 0 0 rmos_replica
vpa pa 0 {vdd / 4 + 0.1}
vpb pb 0 {vdd / 4}
xpoly pb pa vtune sh0 sh1 sh2 sh3 vdd 0 rmos_replica
.control
op
let rho = 1 - i(vwb)/i(vpb)
echo "rho = $&rho"
.endc
.end
"""))
    if "rho" not in found:
        sys.exit(f"the {name} deck printed no rho")
    return found["rho"]


def main():
    folder, header, netlist, vdd = signoff_files()
    head = includes(header, netlist, PARENTS)
    rule = trim_rule(folder, head, vdd)
    trim = nearest(rule)
    print(f"trim_rule = {rule:.3f}")
    levels = dict(zip(("sh0", "sh1", "sh2", "sh3"), shorts(trim, vdd)))

    loop = run(folder, "loop", f"""* master integrator loop in the transfer phase
{head}
{BIAS.format(vdd=vdd)}
{LOOP.format(**levels)}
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
    print(f"trim = {trim}")
    rise, overshoot = step(folder, "step", head, vdd, trim)
    print(f"step_mv = {rise * 1e3:.2f}")
    print(f"overshoot_pct = {overshoot:.2f}")

    # The top of the rho band is one trim step below the rule's, where the NMOS carry more.
    band = max(0, trim - 1)
    print(f"band_trim = {band}")
    rise, overshoot = step(folder, "step_band", head, vdd, band)
    print(f"band_step_mv = {rise * 1e3:.2f}")
    print(f"band_overshoot_pct = {overshoot:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
