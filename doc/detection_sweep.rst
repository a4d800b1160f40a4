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

The goal is ±0.5 % at every release that the finder can choose, 1.76 to
2.42 us after the output peak over every tone phase (``make logic-figures``).
The table below covers the 0.25 us steps from 1.75 to 2.5 us at tt, slow_cold
and fast_hot, from ``python3 benches/detection_sweep.py --corners
tt,fast_hot,slow_cold --releases 7,8,9,10 --bisections 6`` (a 5 ns maximum
step). Six bisection steps put each figure within ±0.07 % of the bisection's
end.

=============  ==========  ==========  ==========
Release (us)   tt          slow_cold   fast_hot
=============  ==========  ==========  ==========
1.75           -0.19       -0.81       -1.44
2.00           -0.19       -0.81       -1.06
2.25           -0.31       -1.06       -0.81
2.50           -0.56       -1.69       -0.31
=============  ==========  ==========  ==========

Over the finder's releases (1.75 to 2.25 us in this table) the goal is met at
tt only, with -0.19 to -0.31 %. slow_cold reads -0.81 to -1.06 % and fast_hot
-0.81 to -1.44 %. With the previous cells the same releases read -0.03 to
+0.09 % at tt, -0.41 to -0.47 % at slow_cold and -2.09 to -3.03 % at fast_hot.
Moving the followers' wells from ``vdd`` to the shared level removed the
1.7 nA that made fast_hot read low, but it also lowered every hold and the
hold's gain to the input (0.27 at fast_hot, 0.54 at slow_cold), and the
remaining error is not yet split into its causes. slow_hot and fast_cold were
not swept.

Other figures of the same runs follow. The preamp gain is taken here as the
preamp's differential output over the hold difference 120 ns after the rising
edge of ``clk``. It is only a guide, since the latch fires near that time, and
the gains at a DC hold level are in Peak detection and comparison.

==========  ===========================  ===========================  ==========================
Corner      Hold during strobe           Preamp gain at that hold     Slowest decision after clk
==========  ===========================  ===========================  ==========================
tt          0.29 V                       8.7                          126 ns
slow_cold   0.37 V                       9.8                          215 ns
fast_hot    0.15 V                       5.2 to 5.7                   70 ns
==========  ===========================  ===========================  ==========================
