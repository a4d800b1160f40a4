#!/usr/bin/env python3
"""Coarse-search bench: the master alone makes one coarse decision at each trim near the rule."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import nearest, trim_rule  # noqa: E402

PARENTS = ["rmos", "master"]

# The aux comparator reads the hold through its input mux, its preamp on in tick 9 and its latch
# clocked half a cycle later, as in the circuit. The mux's off side carries the tone's lag nodes,
# which sit at vcm. With them grounded, as at first, the off switches drew about 1.7 nA out of
# the reset-level hold at fast_hot, where in the circuit they push about 0.8 nA into it.
AUX = """vastrobe astrobe 0 pwl(0 0 {start} 0 {rise} {vdd} {stop} {vdd} {fall} 0)
valatch alatch 0 pwl(0 0 {latch} 0 {latch_rise} {vdd} {stop} {vdd} {fall} 0)
xamux hold href vcm vcm 0 vdd auxp auxn vdd 0 cmp_mux
xaux auxp auxn astrobe alatch auxout ibaux vdd 0 comparator
"""
COARSE_CODE = 13
TRIMS_BELOW = {"edge": 2, "latch": 4}
TRIMS_ABOVE = {"edge": 2, "latch": 0}

# Clock edges rise at 0.5 us + k us. Tick 0 of the decision is cycle 9, long enough after the
# start for the references and the integrator to settle in reset.
TICK0 = 9.5e-6

# Each timing gives the reset release, the span in which the hold samples the integrator, the
# instant at which the aux comparator's latch fires and the node it reads.
TIMINGS = {
    # the logic's timing: release on the falling edge of tick 0, eight packets, hold sampled
    # at the falling edge of tick 8, aux preamp on at tick 9 and its latch half a cycle later
    "edge": dict(release=TICK0 + 0.5e-6, lock_from=TICK0 + 1e-6, lock_to=TICK0 + 9e-6,
                 read=TICK0 + 9.5e-6, node="hold", reference="href", aux=True),
    # the first build's timing: release at tick 1, nine packets, integrator read 0.2 us
    # after the aux strobe at tick 9
    "latch": dict(release=TICK0 + 1e-6, lock_from=None, lock_to=None,
                  read=TICK0 + 9.2e-6, node="xm.intout", reference="vref", aux=False),
}

BIAS = """vsupply vdd 0 {vdd}
iref 0 ibias 10u
ven en 0 {vdd}
venb enb 0 0
xbias ibias en enb vdd vcm vref vtop ib1 ib2 ibint ibfol ibbt ibbr ib3 ibpdr ibcmp ibaux pdlevel vdd 0 bias
rload1 vdd ibpdr 20k
rload2 vdd ibcmp 20k
rload4 vdd ib1 20k
rload5 vdd ib2 20k
rload6 vdd ib3 20k
"""


def step(vdd, at, high):
    """PWL of a logic line that is low and steps to high at 'at' (or the reverse)."""
    start, end = (0, vdd) if high else (vdd, 0)
    return f"pwl(0 {start} {at} {start} {at + 2e-9} {end})"


def pulse(vdd, start, stop):
    if start is None:
        return "0"
    return f"pwl(0 0 {start} 0 {start + 2e-9} {vdd} {stop} {vdd} {stop + 2e-9} 0)"


def static(folder, head, vdd, trims):
    """Trim at which the replica's poly equals the coarse switched-capacitor resistor."""
    bank = " ".join("vdd" if (COARSE_CODE >> bit) & 1 else "0" for bit in range(5))
    sweep = []
    for trim in trims:
        for bit in range(4):
            sweep.append(f"alter vsh{bit} dc = {0 if (trim >> bit) & 1 else vdd}")
        sweep += ["op", f"let r{trim} = 0.1/abs(i(vrb))/1000", f'echo "rep_kohm_{trim} = $&r{trim}"']
    output = run(folder, "coarse_static", f"""* replica and coarse switched capacitor
{head}
vsupply vdd 0 {vdd}
vsh0 sh0 0 0
vsh1 sh1 0 0
vsh2 sh2 0 0
vsh3 sh3 0 0
vra ra 0 {vdd / 4 + 0.1}
vrb rb 0 {vdd / 4}
xrep rb ra 0 sh0 sh1 sh2 sh3 vdd 0 rmos_replica
vleft left 0 dc {vdd / 4} ac 1
vright right 0 {vdd / 4}
xbank left right {bank} vdd vdd 0 cap_bank
.control
ac lin 1 1k 1k
let csc = mag(i(vright))/(2*pi*1k)
let rsc = 1/(1meg*csc)/1000
echo "rsc_kohm = $&rsc"
{chr(10).join(sweep)}
.endc
.end
""")
    found = values(output)
    if "rsc_kohm" not in found or not all(f"rep_kohm_{trim}" in found for trim in trims):
        sys.exit("the static deck printed no replica or bank")
    level = {trim: [found[f"rep_kohm_{trim}"] - found["rsc_kohm"]] for trim in trims}
    return found["rsc_kohm"], threshold(level)


def decisions(folder, head, vdd, name, timing, trims):
    """Integrator or hold against vref at the aux decision, in mV, for each trim."""
    code = [vdd if (COARSE_CODE >> bit) & 1 else 0 for bit in range(5)]
    first = trims[0]
    shorts = "\n".join(f"vsh{bit} sh{bit} 0 {0 if (first >> bit) & 1 else vdd}" for bit in range(4))
    sweep = []
    for trim in trims:
        for bit in range(4):
            sweep.append(f"alter vsh{bit} dc = {0 if (trim >> bit) & 1 else vdd}")
        sweep += [
            f"tran 10n {timing['read'] + 0.5e-6} uic",
            f"meas tran dec{trim} find v({timing['node']}) at={timing['read']}",
            f"meas tran ref{trim} find v({timing['reference']}) at={timing['read']}",
            f"meas tran gap{trim} find v(xm.vg) at={TICK0 + 8.49e-6}",
            f"meas tran base{trim} find v(xm.vrefb) at={TICK0 + 8.49e-6}",
            f"meas tran span{trim} avg v(xm.vtopb) from={timing['release'] + 0.1e-6} to={timing['read'] - 1.3e-6}",
            f"let mv{trim} = 1000*(dec{trim} - ref{trim})",
            # The aux latch fires at tick 9.5 and holds until its strobe falls at tick 10.
            *([f"meas tran out{trim} find v(auxout) at={TICK0 + 9.95e-6}",
               f'echo "{name}_aux_{trim} = $&out{trim}"'] if timing["aux"] else []),
            f"let vg{trim} = 1000*(gap{trim} - base{trim})",
            f"let across{trim} = 1000*(span{trim} - base{trim})",
            f'echo "{name}_mv_{trim} = $&mv{trim}"',
            f'echo "{name}_vg_mv_{trim} = $&vg{trim}"',
            f'echo "{name}_across_mv_{trim} = $&across{trim}"',
        ]
    control = "\n".join(sweep)
    start = TICK0 + 9e-6
    aux = (AUX.format(vdd=vdd, start=start, rise=start + 2e-9, latch=start + 0.5e-6, latch_rise=start + 0.502e-6,
                      stop=start + 1e-6, fall=start + 1.002e-6)
           if timing["aux"] else "rload3 vdd ibaux 20k")
    output = run(folder, f"coarse_{name}", f"""* coarse decision, {name} timing
{head}
{BIAS.format(vdd=vdd)}
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 {step(vdd, timing['release'], False)}
vrstb rstb 0 {step(vdd, timing['release'], True)}
vlock lock 0 {pulse(vdd, timing['lock_from'], timing['lock_to'])}
{shorts}
vbyp byp 0 {vdd}
vb4 b4 0 {code[4]}
vb3 b3 0 {code[3]}
vb2 b2 0 {code[2]}
vb1 b1 0 {code[1]}
vb0 b0 0 {code[0]}
vhalf half 0 {vdd}
vcref cref 0 {vdd}
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr hold href vdd 0 master
cgates vtune 0 20p
{aux}
* At slow_cold the transient stopped in reset with a time step too small at the bias line, as the
* whole circuit did; the calibration bench's 1 TOhm shunt lets it through.
.options rshunt=1e12

.control
{control}
.endc
.end
""")
    found = values(output)
    result = {}
    for trim in trims:
        keys = [f"{name}_mv_{trim}", f"{name}_vg_mv_{trim}", f"{name}_across_mv_{trim}"]
        if not all(key in found for key in keys):
            sys.exit(f"the {name} deck printed no decision at trim {trim}")
        result[trim] = [found[key] for key in keys] + [found.get(f"{name}_aux_{trim}")]
    return result


def threshold(result):
    """Trim at which the decision level crosses zero, by linear interpolation."""
    trims = sorted(result)
    for low, high in zip(trims, trims[1:]):
        a, b = result[low][0], result[high][0]
        if a < 0 <= b or a >= 0 > b:
            return low + (high - low) * a / (a - b)
    return None


def main():
    folder, header, netlist, vdd = signoff_files()
    head = includes(header, netlist, PARENTS)

    rule = trim_rule(folder, head, vdd)
    print(f"trim_rule = {rule:.3f}")
    centre = nearest(rule)
    around = {name: [t for t in range(centre - TRIMS_BELOW[name], centre + TRIMS_ABOVE[name] + 1) if 0 <= t <= 15]
              for name in TIMINGS}
    trims = sorted(set(sum(around.values(), [])))

    rsc, balance = static(folder, head, vdd, trims)
    print(f"coarse_rsc_kohm = {rsc:.2f}")
    if balance is None:
        print("static: the replica does not cross the coarse switched-capacitor resistor near the rule")
    else:
        print(f"static_threshold = {balance:.3f}")
        print(f"static_error_steps = {balance - rule - 0.5:.3f}")

    failed = False
    for name, timing in TIMINGS.items():
        result = decisions(folder, head, vdd, name, timing, around[name])
        for trim in around[name]:
            level, gap, across, aux = result[trim]
            said = "" if aux is None else f", aux {int(aux > vdd / 2)}"
            print(f"{name}_t{trim}: decision {level:+.2f} mV{said}, vg - vrefb {gap:+.3f} mV as p1 opens, "
                  f"{across:.2f} mV across the replica")
        found = threshold(result)
        low, high = around[name][0], around[name][-1]
        per_step = (result[high][0] - result[low][0]) / (high - low)
        if found is None and (high == 15 and result[high][0] < 0 or low == 0 and result[low][0] >= 0):
            # The threshold lies beyond the end of the trim range, so the search ends there. It is
            # extrapolated from the two decisions at that end.
            end, inner = (high, high - 1) if high == 15 else (low, low + 1)
            slope = (result[end][0] - result[inner][0]) / (end - inner)
            found = end - result[end][0] / slope
            print(f"{name}: threshold beyond the trim range, extrapolated")
        elif found is None:
            print(f"{name}: no crossing between trims {low} and {high}")
            failed = True
            continue
        print(f"{name}_mv_per_step = {per_step:.2f}")
        print(f"{name}_threshold = {found:.3f}")
        print(f"{name}_search_trim = {min(15, max(0, int(found)))}")
        print(f"{name}_error_steps = {found - rule - 0.5:.3f}")
        if balance is not None:
            print(f"{name}_dynamic_steps = {found - balance:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
