#!/usr/bin/env python3
"""Switched-capacitor accuracy: the master alone in lock, the replica's current against C (vtop - vref) f."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spicerun import CELLS, MASTER_BIAS, includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import shorts  # noqa: E402

CODES = (4, 16, 27)
CLOCK = 1e6
LIMIT_PCT = 0.3

# The master's own loop settles with a time constant of 10 to 30 us, so the tune voltage is held by
# a source instead. The integrator's drift between two samples of the hold gives the charge that
# the bank takes beyond the replica's, and the tune voltage is moved until the two match.
SETTLE = 5e-6
WINDOW = 10e-6
TRIALS = 6
LOCK_PCT = 0.05
VREF_SHARE = 0.2427

BIAS = MASTER_BIAS


def probed_master(folder):
    """The master with an ammeter in series with the replica's top, as its own subcircuit.

    The ammeter's current is integrated on 1 pF by the simulator itself, because an average taken
    by meas over the bank's and the references' current spikes was off by up to 0.3 %.
    """
    text = (CELLS / "master.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt master ", ".subckt master_probe ", text)
    meter = r"vprobe \1 reptop 0\nfprobe 0 charge vprobe 1\ncprobe charge 0 1p\nxrep reptop "
    text, probed = re.subn(r"(?m)^xrep (\S+) ", meter, text)
    if renamed != 1 or probed != 1:
        sys.exit("cells/master.spice has no single master subcircuit with an xrep instance to probe")
    size = re.search(r"(?m)^xcint vg intout cap_cmim (w=\S+ l=\S+)", text)
    if not size:
        sys.exit("cells/master.spice has no xcint between vg and intout")
    path = folder / "master_probe.spice"
    path.write_text(text)
    return path, size.group(1)


def bits(code, vdd):
    return [vdd if (code >> bit) & 1 else 0 for bit in range(5)]


def balance(folder, head, vdd, code, cint):
    """Bank and integrator capacitance, the trim nearest mid-range and the static lock of vtune."""
    bank = " ".join("vdd" if level else "0" for level in bits(code, vdd))
    trims = []
    for trim in range(16):
        trims += [f"alter vsh{bit} dc = {level}" for bit, level in enumerate(shorts(trim, vdd))]
        trims += ["op", f"let r{trim} = 0.0975/abs(i(vrb))", f'echo "rep_ohm_{trim} = $&r{trim}"']
    found = values(run(folder, f"bank_{code}", f"""* bank and replica at code {code}
{head}
vsupply vdd 0 {vdd}
vsh0 sh0 0 0
vsh1 sh1 0 0
vsh2 sh2 0 0
vsh3 sh3 0 0
vtune tune 0 0.75
vra ra 0 {vdd / 4 + 0.0975}
vrb rb 0 {vdd / 4}
xrep ra rb tune sh0 sh1 sh2 sh3 0 0 rmos units=28
vleft left 0 dc {vdd / 4} ac 1
vright right 0 {vdd / 4}
xbank left right {bank} 0 0 0 cap_bank
vint int 0 dc 0 ac 1
xint int 0 cap_cmim {cint}
.control
ac lin 1 1k 1k
let csc = mag(i(vright))/(2*pi*1k)
echo "csc_f = $&csc"
let cint = mag(i(vint))/(2*pi*1k)
echo "cint_f = $&cint"
{chr(10).join(trims)}
.endc
.end
"""))
    if "csc_f" not in found or "cint_f" not in found or not all(f"rep_ohm_{trim}" in found for trim in range(16)):
        sys.exit(f"the bank deck printed no capacitance or replica at code {code}")
    target = 1 / (CLOCK * found["csc_f"])
    trim = min(range(16), key=lambda trim: abs(found[f"rep_ohm_{trim}"] - target))

    levels = shorts(trim, vdd)
    found.update(values(run(folder, f"tune_{code}", f"""* static lock at code {code}, trim {trim}
{head}
vsupply vdd 0 {vdd}
{chr(10).join(f"vsh{bit} sh{bit} 0 {level}" for bit, level in enumerate(levels))}
vtune tune 0 0.75
vra ra 0 {vdd / 4 + 0.0975}
vrb rb 0 {vdd / 4}
xrep ra rb tune sh0 sh1 sh2 sh3 0 0 rmos units=28
.control
dc vtune 0.3 {vdd} 2m
let conductance = abs(i(vrb))/0.0975
meas dc vtune_lock when conductance={1 / target}
let slope = deriv(abs(i(vrb)))
meas dc slope_lock find slope when conductance={1 / target}
.endc
.end
""")))
    if "vtune_lock" not in found or "slope_lock" not in found:
        sys.exit(f"the replica does not reach 1/(f C) at code {code}, trim {trim}, inside the tune range")
    return found["csc_f"], found["cint_f"], trim, found["vtune_lock"], found["slope_lock"]


def lock(folder, name, head, vdd, probe, code, trim, vtune):
    """Averages over the window with the tune voltage held, and the hold at both ends."""
    level = dict(zip(("sh0", "sh1", "sh2", "sh3"), shorts(trim, vdd)))
    code_lines = "\n".join(f"vb{bit} b{bit} 0 {level_}" for bit, level_ in enumerate(bits(code, vdd)))
    start, end = SETTLE, SETTLE + WINDOW
    found = values(run(folder, name, f"""* master with vtune held at code {code}, trim {trim}
{head}
.include {probe}
{BIAS.format(vdd=vdd)}
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 0
vrstb rstb 0 {vdd}
vlock lock 0 {vdd}
{chr(10).join(f"v{name_} {name_} 0 {value}" for name_, value in level.items())}
vbyp byp 0 0
{code_lines}
vhalf half 0 0
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr hold href vdd 0 master_probe
vtune vtune 0 {vtune}
.ic v(xm.intout)={vtune} v(hold)={vtune} v(xm.vg)={VREF_SHARE * vdd} v(xm.charge)=0
.options rshunt=1e12
.save v(vtop) v(vref) v(xm.vtopb) v(xm.vg) v(hold) v(xm.charge)
.control
tran 10n {end + 1e-9}
meas tran charge_start find v(xm.charge) at={start}
meas tran charge_end find v(xm.charge) at={end}
let irep = 1e-12*(charge_end - charge_start)/{WINDOW:g}
echo "irep = $&irep"
meas tran top avg v(vtop) from={start} to={end}
meas tran bottom avg v(vref) from={start} to={end}
meas tran ttop avg v(xm.vtopb) from={start} to={end}
meas tran tground avg v(xm.vg) from={start} to={end}
meas tran hold_early avg v(hold) from={start - 1e-6} to={start}
meas tran hold_late avg v(hold) from={end - 1e-6} to={end}
.endc
.end
"""))
    keys = ("irep", "top", "bottom", "ttop", "tground", "hold_early", "hold_late")
    if not all(key in found for key in keys):
        sys.exit(f"the {name} deck printed no averages")
    return {key: abs(found[key]) if key == "irep" else found[key] for key in keys}


def main():
    folder, header, netlist, vdd = signoff_files()
    head = includes(header, netlist, ["rmos"])
    probe, cint_size = probed_master(folder)

    # error_pct is the replica's current against C (vtop - vref) f with the ladder's references.
    # tuning_pct is the replica's resistance from its own average voltage against 1/(f C).
    worst = 0.0
    print("code  trim  c_pf    vtune_v  r_sc_kohm  i_ideal_na  i_rep_na  error_pct  tuning_pct  unbalance_pct")
    for code in CODES:
        csc, cint, trim, vtune, slope = balance(folder, head, vdd, code, cint_size)
        for trial in range(TRIALS):
            held = vtune
            found = lock(folder, f"lock_{code}_{trial}", head, vdd, probe, code, trim, vtune)
            ideal = csc * (found["top"] - found["bottom"]) * CLOCK
            excess = cint * (found["hold_late"] - found["hold_early"]) / WINDOW
            unbalance = 100 * excess / ideal
            if abs(unbalance) <= LOCK_PCT:
                break
            vtune += excess / slope
        error = 100 * (found["irep"] / ideal - 1)
        tuning = 100 * (csc * CLOCK * (found["ttop"] - found["tground"]) / found["irep"] - 1)
        print(f"{code:4d}  {trim:4d}  {csc * 1e12:.4f}  {held:.4f}  {1e-3 / (CLOCK * csc):9.2f}"
              f"  {ideal * 1e9:10.2f}  {found['irep'] * 1e9:8.2f}  {error:+9.3f}  {tuning:+10.3f}  {unbalance:+13.3f}")
        print(f"error_pct_{code} = {error:.4f}")
        print(f"tuning_pct_{code} = {tuning:.4f}")
        print(f"unbalance_pct_{code} = {unbalance:.4f}")
        if abs(unbalance) > LOCK_PCT:
            print(f"code {code}: no lock after {TRIALS} runs, the bank and the replica differ by {unbalance:.3f} %")
            worst = float("inf")
        worst = max(worst, abs(error))
    print(f"worst_error_pct = {worst:.4f}")
    return 0 if worst <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
