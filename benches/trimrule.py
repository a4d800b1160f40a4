"""The trim rule that the benches share: poly at 0.85 of the 200 kHz target, in trim steps."""

import sys

from benches.spicerun import run, values

MIM_10PF = "\n".join(f"xcp{index} cpa 0 cap_cmim w=25.77u l=25.77u" for index in range(10))


def trim_rule(folder, head, vdd):
    """The rule as a real number of steps, from a 7-unit string at trim 8 and 10 pF of MIM."""
    output = run(folder, "trim_rule", f"""* trim rule at this corner
{head}
vsupply vdd 0 {vdd}
vrp rpa rpb dc 0 ac 1
vrpb rpb 0 {vdd / 4}
xrp rpa rpb 0 vdd vdd vdd 0 vdd 0 rmos units=7
vcp cpa 0 dc 0 ac 1
{MIM_10PF}
.control
op
ac lin 1 1k 1k
let rtarget = 1/(2*pi*200k*mag(i(vcp))/(2*pi*1k))
let trim_rule = (0.85*rtarget*mag(i(vrp)) - 0.72)/0.035
echo "trim_rule = $&trim_rule"
.endc
.end
""")
    found = values(output)
    if "trim_rule" not in found:
        sys.exit("the rule deck printed no trim_rule")
    return found["trim_rule"]


def nearest(rule):
    """The rule's nearest step inside the trim range."""
    return min(15, max(0, int(rule + 0.5)))


def shorts(trim, vdd):
    """Levels of the four segment-shorting lines sh0 to sh3 for a trim code."""
    return [0 if (trim >> bit) & 1 else vdd for bit in range(4)]
