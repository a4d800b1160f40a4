Detection sweep
===============

The two detectors, the divider, the comparator and the bias block (for the
shared reset level and the mirrors) are simulated from the schematic at
nominal devices, with the tone at the pins and an output path lagging it by 90
degrees, as in the ``offset`` bench. The release follows the sequence given in
Peak detection and comparison (10.0 us acquisition, freeze, strobe 0.5 us
later). For each release the trip error is the output amplitude at which the
decision flips, relative to 0.7071 of the tone, found by bisection on the
decision over ±4 %. Release is the delay after the output peak. Trip error is
in % of amplitude, and a negative figure means the comparator flips at an
output amplitude below the target.

The goal is ±0.5 % at every release that the finder can choose, 1.56 to
2.24 us after the output peak over every tone phase (``make logic-figures``,
with the aux comparator's lag of 100 to 200 ns). The table below covers the
0.25 us steps from 1.5 to 2.25 us at all five corners, from ``python3
benches/detection_sweep.py --corners tt,slow_cold,slow_hot,fast_cold,fast_hot
--releases 6,7,8,9 --bisections 6 --jobs 2`` on commit 86338b0 (a 5 ns maximum
step, schematic). The comparator's latch takes its own clock half a clock
after the preamp is enabled. Six bisection steps put each figure within
±0.07 % of the bisection's end.

=============  ==========  ==========  ==========  ==========  ==========
Release (us)   tt          slow_cold   slow_hot    fast_cold   fast_hot
=============  ==========  ==========  ==========  ==========  ==========
1.50           -0.31       -0.94       -0.19       -0.31       -1.69
1.75           -0.19       -0.81       -0.06       -0.06       -1.31
2.00           -0.19       -0.81       +0.06       -0.06       -1.19
2.25           -0.44       -1.19       -0.06       -0.31       -0.81
=============  ==========  ==========  ==========  ==========  ==========

Over the finder's releases the goal is met at tt, slow_hot and fast_cold.
slow_cold reads -0.81 to -1.19 % and fast_hot -0.81 to -1.69 %, so the goal
is missed there and stays listed in ``signoff/pending`` (detection_corners).
With the former comparator, whose latch fired 200 ns after its preamp, the
releases from 1.75 to 2.25 us read -0.19 to -0.31 % at tt, -0.81 to -1.06 %
at slow_cold and -0.81 to -1.44 % at fast_hot, so the latch clock changed
little here. The errors at slow_cold and fast_hot follow the hold's gain to
the input, 0.54 at slow_cold and 0.27 at fast_hot against 0.45 at tt
(Peak detection and comparison): at fast_hot the frozen hold sits near
0.15 V, where the follower's drain-source voltage is only a few thermal
voltages. Moving the followers' wells from ``vdd`` to the shared level
removed the 1.7 nA that made fast_hot read -2.09 to -3.03 %, but lowered
every hold. The remaining error is not yet split into its causes.

The same runs print the preamp gain, taken as the preamp's differential
output over the hold difference just before the latch clock, and the time
from the latch clock to the decision.

==========  ===========================  ===========================  ==============================
Corner      Hold during strobe           Preamp gain at that hold     Slowest decision after latch
==========  ===========================  ===========================  ==============================
tt          0.29 V                       9.3 to 9.4                   4 ns
slow_cold   0.38 V                       10.7 to 10.8                 7 ns
slow_hot    0.23 V                       7.8 to 7.9                   6 ns
fast_cold   0.30 V                       10.2                         4 ns
fast_hot    0.15 V                       5.2                          4 ns
==========  ===========================  ===========================  ==============================
