#!/usr/bin/env python3
"""Master mismatch run: coarse decision and lock error of the master at ten fixed seeds."""

import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.coarse import BIAS, COARSE_CODE, PARENTS, TIMINGS, decisions, threshold  # noqa: E402
from benches.spicerun import includes, run, signoff_files, values  # noqa: E402
from benches.trimrule import nearest, shorts, trim_rule  # noqa: E402

SEEDS = range(1, 11)
LOCK_END = 60e-6

LOCK = """vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 100
xclk clk p1 p1b p2 p2b ps vdd 0 nonoverlap
vrst rst 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
vrstb rstb 0 pwl(0 0 5.5u 0 5.502u {vdd})
vlock lock 0 pwl(0 0 6.5u 0 6.502u {vdd})
vsh0 sh0 0 {sh0}
vsh1 sh1 0 {sh1}
vsh2 sh2 0 {sh2}
vsh3 sh3 0 {sh3}
vbyp byp 0 0
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
vcref cref 0 0
xm vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ibint ibfol ibbt ibbr hold href vdd 0 master
cgates vtune 0 20p
rload3 vdd ibaux 20k
.options rshunt=1e12
"""


def mismatch_header(folder, header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = Path(header).read_text()
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+(mos|res|cap)_\w+?)(\s*)$", r"\1_mismatch\3", text)
    if "_mismatch" not in text:
        sys.exit(f"{header} has no library section to turn into its mismatch section")
    text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if f"seed={seed}" not in text:
        text += f".option seed={seed}\n"
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return str(path)


def lock_error(folder, head, vdd, seed, trim):
    """Replica against the switched capacitor at code 16 after lock, in percent."""
    levels = dict(zip(("sh0", "sh1", "sh2", "sh3"), shorts(trim, vdd)))
    found = values(run(folder, f"lock_seed{seed}", f"""* master lock at code 16, seed {seed}
{head}
{BIAS.format(vdd=vdd)}
{LOCK.format(vdd=vdd, **levels)}
.control
tran 10n {LOCK_END} uic
meas tran tune avg v(vtune) from={LOCK_END - 5e-6} to={LOCK_END}
.endc
.end
"""))
    if "tune" not in found:
        sys.exit(f"the lock deck of seed {seed} printed no vtune")
    found = values(run(folder, f"lock_ratio_seed{seed}", f"""* replica at the locked tune against the bank, seed {seed}
{head}
vsupply vdd 0 {vdd}
vtune vtune 0 {found['tune']}
vsh0 sh0 0 {levels['sh0']}
vsh1 sh1 0 {levels['sh1']}
vsh2 sh2 0 {levels['sh2']}
vsh3 sh3 0 {levels['sh3']}
vra ra 0 {vdd / 4 + vdd / 160}
vrb rb 0 {vdd / 4 - 12 * vdd / 160}
xrep rb ra vtune sh0 sh1 sh2 sh3 0 0 rmos_replica
vleft left 0 dc {vdd / 4} ac 1
vright right 0 {vdd / 4}
xbank left right 0 0 0 0 vdd 0 0 0 cap_bank
.control
op
let rrep = {13 * vdd / 160}/abs(i(vrb))
ac lin 1 1k 1k
let rsc = 1/(1meg*mag(i(vright))/(2*pi*1k))
let error_pct = 100*(rrep/rsc - 1)
echo "error_pct = $&error_pct"
.endc
.end
"""))
    if "error_pct" not in found:
        sys.exit(f"the ratio deck of seed {seed} printed no error")
    return found["error_pct"]


def main():
    folder, header, netlist, vdd = signoff_files()
    rule = trim_rule(folder, includes(header, netlist, PARENTS), vdd)
    trim = nearest(rule)
    print(f"trim_rule = {rule:.3f}")
    print(f"trim = {trim}")
    trims = [t for t in (trim - 1, trim, trim + 1) if 0 <= t <= 15]

    thresholds, errors, failed = [], [], []
    for seed in SEEDS:
        head = includes(mismatch_header(folder, header, seed), netlist, PARENTS)
        try:
            result = decisions(folder, head, vdd, f"seed{seed}", TIMINGS["edge"], trims)
            found = threshold(result)
            error = lock_error(folder, head, vdd, seed, trim)
        except SystemExit as stop:
            print(f"seed {seed}: failed ({stop})")
            failed.append(seed)
            continue
        if found is None:
            print(f"seed {seed}: no coarse crossing between trims {trims[0]} and {trims[-1]}")
            failed.append(seed)
            continue
        thresholds.append(found - rule - 0.5)
        errors.append(error)
        print(f"seed {seed}: coarse threshold {found:.3f} ({found - rule - 0.5:+.3f} steps), lock error {error:+.3f} %")

    print(f"failed_seeds = {len(failed)}")
    if len(thresholds) < 2:
        sys.exit("fewer than two seeds ran to the end")
    print(f"coarse_error_mean_steps = {statistics.mean(thresholds):.3f}")
    print(f"coarse_error_sigma_steps = {statistics.stdev(thresholds):.3f}")
    print(f"lock_error_mean_pct = {statistics.mean(errors):.3f}")
    print(f"lock_error_sigma_pct = {statistics.stdev(errors):.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
