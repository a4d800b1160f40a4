Detection sweep
===============

The two detectors, the divider and the comparator are simulated from the
schematic at nominal devices, with the tone at the pins and an output path
lagging it by 90 degrees, as in the ``offset`` bench. The release is swept over
one tone period in 0.25 us steps and follows the sequence given in Peak
detection and comparison (10.0 us acquisition, freeze, strobe 0.5 us later). For each release the
trip error is the output amplitude at which the decision flips, relative to
0.7071 of the tone, found by seven bisection steps on the decision over ±4 %,
so each figure lies within ±0.03 % of the bisection's end.

The table below comes from ``make detection-sweep`` (``python3
benches/detection_sweep.py``, a 5 ns maximum step). Release is the delay after
the output peak. Trip error is in % of amplitude, and a negative figure means
the comparator flips at an output amplitude below the target.

============= ========== ========== ==========
Release (us)  tt         slow_cold  fast_hot
============= ========== ========== ==========
0.00          -1.09      -1.28      -1.28
0.25          -1.47      -2.09      -2.53
0.50          -1.34      -2.09      -3.28
0.75          -1.03      -1.66      -3.66
1.00          -0.66      -1.16      -3.22
1.25          -0.47 (a)  -0.84      -3.66
1.50          -0.22      -0.59      -2.91
1.75          -0.03      -0.47      -3.03
2.00          +0.09      -0.41      -2.59
2.25          +0.09 (a)  -0.47      -2.09
2.50          +0.03      -0.72      -1.28
2.75          -0.16      -1.22      +0.09
3.00          -0.22      -1.53      +0.84
3.25          +0.03      -1.28      +2.47
3.50          +0.66      -0.28 (a)  > +4 (b)
3.75          +1.34      +1.09      > +4 (b)
4.00          +1.72      +2.28      > +4 (b)
4.25          +1.53      +2.59      > +4 (b)
4.50          +0.78      +1.84      +2.47
4.75          -0.22      +0.41      +0.47
============= ========== ========== ==========

(a) The 5 ns run stopped with 'timestep too small'. The figure is from a rerun
at a 4.9 ns step (``--corners tt --releases 5,9 --step 4.9e-9`` and
``--corners slow_cold --releases 14 --step 4.9e-9``).

(b) The decision stayed low up to +4 %, the edge of the search.

The goal is ±0.5 % at every release that the finder can choose, 1.76 to
2.42 us after the output peak over every tone phase (``make logic-figures``).
It is met at tt, where the trip error stays within -0.03 to +0.09 % from 1.75
to 2.5 us. It is not met at slow_cold, which reads -0.41 to -0.72 % over the
same releases, nor at fast_hot, which reads -1.3 to -3.0 %. The only release
at which all three corners are within ±0.5 % is 4.75 us. The causes are in
Peak detection and comparison, under Open items.

Other figures of the same runs follow. The gain is the preamp's differential
output over the hold difference, both 120 ns after the rising edge of ``clk``.
At fast_hot the latch has fired by then, so that figure is only a guide.

================  ==================  ===========================  ==========================
Corner            Hold during strobe  Preamp gain at that hold     Slowest decision after clk
================  ==================  ===========================  ==========================
tt                0.40 V              8.7 to 8.9                   126 ns
slow_cold         0.45 V              8.3 to 8.4                   232 ns
fast_hot          0.30 V              4.4 to 5.7                   71 ns
================  ==================  ===========================  ==========================
