#!/usr/bin/env python3
"""Tracking bench: the slave's strings against the replica at the master's locked tune, codes held."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import MASTER_BIAS, includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import shorts  # noqa: E402

PARENTS = ["rmos", "master"]
CODE = int(os.environ.get("SIGNOFF_CODE", "16"))
TRIM = int(os.environ.get("SIGNOFF_TRIM", "8"))
RUN = 120e-6

BIAS = MASTER_BIAS

SHORTS = """vsh0 sh0 0 {sh0}
vsh1 sh1 0 {sh1}
vsh2 sh2 0 {sh2}
vsh3 sh3 0 {sh3}
"""


def locked_tune(folder, head, vdd, levels):
    """vtune of the master held at CODE and the trim, averaged over its last 10 clocks."""
    bank = "".join(f"vb{bit} b{bit} 0 {vdd if (CODE >> bit) & 1 else 0}\n" for bit in range(5))
    found = values(run(folder, "lock", f"""* master locked at code {CODE}
{head}
{BIAS.format(vdd=vdd)}
{SHORTS.format(**levels)}
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vbyp byp 0 0
{bank}
vhalf half 0 {vdd}
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr hold href vdd 0 master
cgates vtune 0 20p
.options rshunt=1e12

.control
tran 20n {RUN} uic
meas tran tune_early avg v(vtune) from={RUN - 20e-6} to={RUN - 10e-6}
meas tran tune avg v(vtune) from={RUN - 10e-6} to={RUN}
.endc
.end
"""))
    if not all(name in found for name in ("tune", "tune_early")):
        sys.exit("the lock deck printed no vtune")
    print(f"lock_drift_mv = {(found['tune'] - found['tune_early']) * 1e3:.3f}")
    return found["tune"]


def strings(folder, head, vdd, levels, tune):
    """Replica across the bias block's vtop and vref, slave strings at vcm, small signal."""
    found = values(run(folder, "strings", f"""* strings at the locked tune
{head}
{BIAS.format(vdd=vdd)}
{SHORTS.format(**levels)}
vtune vtune 0 {tune}

* replica as in the master, its ends on copies of the references, the current taken at vref
etop rta 0 vtop 0 1
eref rrb 0 vref 0 1
vrep rrb rb 0
xrep rb rta vtune sh0 sh1 sh2 sh3 0 0 rmos_replica

* slave strings with both ends at vcm
ecm cm 0 vcm 0 1
vr7 r7a cm dc 0 ac 1
xr7 r7a r7b vtune sh0 sh1 sh2 sh3 0 0 rmos_drawn units=7
vr7b r7b cm 0
vrq rqa cm dc 0 ac 1
xrq rqa rqb vtune sh0 sh1 sh2 sh3 0 0 rmos_q_drawn
vrqb rqb cm 0

.control
op
let rep_kohm = abs((v(vtop) - v(vref))/i(vrep))/1000
echo "rep_kohm = $&rep_kohm"
let rep_mid_mv = 1000*(v(xrep.mid) + v(rta))/2 - 1000*v(vcm)
echo "rep_nmos_centre_mv = $&rep_mid_mv"
ac lin 1 1k 1k
let r7_kohm = 1/mag(i(vr7b))/1000
let rq_kohm = 1/mag(i(vrqb))/1000
echo "r7_kohm = $&r7_kohm"
echo "rq_kohm = $&rq_kohm"
.endc
.end
"""))
    for name in ("rep_kohm", "rep_nmos_centre_mv", "r7_kohm", "rq_kohm"):
        if name not in found:
            sys.exit(f"the strings deck printed no {name}")
    return found


def main():
    folder, header, netlist, vdd = signoff_files()
    head = includes(header, netlist, PARENTS)
    levels = dict(zip(("sh0", "sh1", "sh2", "sh3"), shorts(TRIM, vdd)))
    print(f"code = {CODE}")
    print(f"trim = {TRIM}")

    tune = locked_tune(folder, head, vdd, levels)
    print(f"vtune_v = {tune:.4f}")
    found = strings(folder, head, vdd, levels, tune)
    ratio = 4 * found["r7_kohm"] / found["rep_kohm"]
    print(f"rep_kohm = {found['rep_kohm']:.3f}")
    print(f"r7_kohm = {found['r7_kohm']:.3f}")
    print(f"rep_nmos_centre_mv = {found['rep_nmos_centre_mv']:.2f}")
    print(f"string_ratio = {ratio:.5f}")
    print(f"rq_ratio = {found['rq_kohm'] / found['r7_kohm']:.5f}")

    # The slave's corner goes with 1/R at a fixed bank, so the ratio's excess is the corner's shortfall.
    print(f"corner_proxy_pct = {100 * (1 / ratio - 1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
