Calibration logic
=================

``cal_ctrl`` (``rtl/cal_ctrl.sv``) runs the power-up calibration once every
time ``en`` rises. It counts 1 MHz clock cycles and walks through four phases:
a start-up wait, the open-loop coarse search of the poly trim, the lock of the
master with the tone-phase measurement, and the fine binary search of the
capacitor bank. At cycle 280 it raises ``ready`` and then holds its codes until
``en`` falls. The counter also gives every event its slot in the tone period,
because the tone is exactly clk/5 and every fine step starts on a multiple of
five cycles.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
clk          in         1 MHz clock, outputs change on its rising edge
en           in         enable, low clears every register at once
cmp          in         main comparator, 1 when the slave output's peak is above the
                        reference peak (corner too high)
aux          in         aux comparator, 1 when the integrator is above ``vref`` (coarse,
                        poly too high) or when ``tonep`` > ``tonen`` (lock)
code[4:0]    out        bank code, 16 is nominal
half         out        half-LSB bank bit
cref         out        coarse reference bank bit
trim[3:0]    out        poly trim, 8 is nominal, a higher code is more poly
ready        out        both codes are final
mux          out        1 puts the tone on the slave input
byp          out        1 bypasses the replica NMOS group
int_rst      out        1 resets the master integrator
lock         out        1 runs the master's sample and hold, loop closed
aux_sel      out        aux comparator input, 0 for integrator and ``vref``, 1 for the tone
pd_rst       out        1 holds both peak detectors in reset
strobe       out        main comparator clock
astrobe      out        aux comparator clock
cal_on       out        1 biases the detectors and comparators
===========  =========  ==================================================================

Both comparators decide on the rising edge of their clock, reset while it is
low and hold their output until the next rising edge. The logic reads a
decision at the clock edge after the strobe.

Sequence
--------

Cycle 0 starts at the second rising edge after ``en`` rises, where the reset
synchroniser lets go (see Reset). Ready therefore comes 281 to 282 us after
``en``.

=========  =========  ===========================================================================
Phase      Cycles     Outputs
=========  =========  ===========================================================================
start      0 to 9     ``mux`` 1, code 16, trim 8, ``byp`` 1, ``cref`` 1, ``int_rst`` 1, ``cal_on`` 1
coarse     10 to 49   code 13 with ``half`` 1 and ``cref`` 1, ``byp`` 1, four trim steps of 10 cycles
lock       50 to 79   ``byp``, ``cref`` and ``half`` 0, code 16, ``int_rst`` 1 in cycle 50,
                      ``lock`` 1 from cycle 51, ``aux_sel`` 1, ``astrobe`` in cycles 60 to 69
fine       80 to 279  five bank steps of 40 cycles
done       from 280   ``half`` 1, ``ready`` 1, ``mux`` 0, ``cal_on`` 0, ``pd_rst`` 1, codes held,
                      ``lock`` stays 1
=========  =========  ===========================================================================

Coarse step
~~~~~~~~~~~

The trim is searched from its top bit down. In the first cycle of a step the
trial bit is set and the integrator is reset. The integrator then takes eight
charge transfers, and ``astrobe`` rises in the tenth cycle. If ``aux`` reads 1
at the next edge the trial bit is cleared, and that edge also sets the next
trial bit.

=============  ==========================================
Cycle in step  Action
=============  ==========================================
0              trial bit set, ``int_rst`` 1
1 to 8         ``int_rst`` 0, eight charge transfers
9              ``astrobe`` 1
next 0         ``aux`` read, 1 clears the trial bit
=============  ==========================================

During the search the bank sits at ``COARSE_CODE`` (13) with ``half`` set,
2.5 LSB below 16. That lowers the switched capacitor by 1.6 % and raises its
resistance target by about half a 3.5 % trim step, so the search ends on the
nearest step instead of the one below. For example, a string whose ideal trim
is 9.7 ends at 10, where a plain search would stop at 9.

Tone phase
~~~~~~~~~~

In lock, ``astrobe`` rises at the ten edges of cycles 60 to 69, two tone
periods. Slot k of the tone is cycle 60 + k, and the same slot recurs at every
cycle whose count is k modulo 5. We look for the first negative sample after
the positive run. The slave output lags the tone by 90° at f0, so its peak
falls on the tone's falling zero crossing, and that sample is the first slot
after the output's peak. ``RELEASE_OFFSET`` (0) moves the release by whole
slots from there, should the output path change.

For example, signs 1 1 0 0 1 in slots 0 to 4 put the falling zero crossing
between slots 1 and 2. The release slot is then 2, and in every fine step the
detectors are released in cycle 27 of the step and strobed in cycle 37.

The phase is taken only if both periods give the same signs and there is
exactly one change from positive to negative. Otherwise there is no tone (or a
broken one). The logic then stops at cycle 80 with ``mux`` 0 and ``cal_on`` 0,
code 16, ``half`` 0 and the trim it found, and ``ready`` stays low. The master
keeps tracking, so the filter runs master-tuned and the fault shows as
``ready`` low.

Note that a sample taken within a few nanoseconds of a zero crossing can come
out differently in the two periods. That instance then reports no tone.

Fine step
~~~~~~~~~

The bank is searched from code bit 4 down, 40 cycles a bit. With the release
slot s (0 to 4):

===============  ==============================================================
Cycle in step    Action
===============  ==============================================================
0                trial bit set, ``pd_rst`` 1
0 to 24          master settles (25 cycles)
25 + s           ``pd_rst`` 0, both detectors acquire for 10 cycles (two periods)
35 + s           ``strobe`` 1, ``pd_rst`` still 0
36 + s           ``cmp`` read, 1 clears the trial bit, ``pd_rst`` 1
===============  ==============================================================

With s = 4 the last read falls on cycle 40, the first cycle of the next step,
and for the last bit on cycle 280, together with ``ready``.

Comparator clocks
-----------------

``strobe`` and ``astrobe`` are high for the first half of their cycle only,
so the ten tone samples in a row each get a rising edge. Each is the XOR of a
flop that toggles on the rising edge and a flop that copies it on the falling
edge. Only one input of the XOR moves at a time, so the strobe cannot glitch.
These are the only outputs that move on a falling clock edge.

Reset
-----

``en`` low clears the two flops of a reset synchroniser at once, and their
output clears every other register. The release of ``en`` is asynchronous to
``clk``, so the synchroniser passes it on two edges later, just after a rising
edge, and the recovery check of every register is timed by the flow. Every
output has a reset value that is its value in cycle 0.

Parameters
----------

==============  =======  ===================================================
Parameter       Default  Meaning
==============  =======  ===================================================
COARSE_CODE     13       bank code during the coarse search (``half`` set)
RELEASE_OFFSET  0        slots from the tone's first negative sample to the
                         peak-detector release
==============  =======  ===================================================

Verification
------------

``make logic-figures`` runs two Icarus testbenches and prints their figures.
The model of the analog side in ``rtl/tb_cal_ctrl.sv`` answers both
comparators from a chosen true trim and bank code. It takes a 3.5 % trim step
and a 0.64 % bank LSB, and the main comparator gives the wrong answer when the
two peak detectors have seen different numbers of peaks between release and
strobe. The testbench checks every control output cycle by cycle against the
sequence above, the trial bits, the final trim (nearest step) and code (the
search's floor, with ``half`` set at ready), and ``ready`` in cycle 280.

=========================  ================================================================
Case                       What it shows
=========================  ================================================================
ten tone phases            two phases in each release slot, with both sign patterns
codes beyond the range     trim and code stop at 0 and at 15 and 31
no tone, aux low or high   ``ready`` stays low, code 16, trim found, ``mux`` and ``cal_on`` 0
periods disagree           one sample of the second period flipped gives no phase
en low mid-search          outputs return to reset at once, and the next run is exact
=========================  ================================================================

``rtl/tb_cal_ctrl_reset.sv`` drives ``en`` low from time 0, releases, drops
and glitches it while the comparators answer at random, and counts the output
bits that are ever unknown.

``make logic-gate-figures`` runs both testbenches once more on the routed
netlist from the flow, with zero-delay cell models that yosys writes from the
kit's typical Liberty.

``make cosim-figures`` runs the two ngspice decks. ``benches/cosim_counter.sp``
shows that a vector port maps onto the d_cosim list most significant bit first
(the counter reads 5 at 6.9 us and 12 at 13.9 us).
``benches/cosim_cal_ctrl.sp`` runs the compiled sequencer with square waves on
both comparator inputs and kit buffers on its outputs, and prints
``ready_us``, ``code`` (10) and ``trim`` (6).

Using it in a deck
------------------

``benches/cal_ctrl_cosim.inc`` holds the bridges, the d_cosim instance and its
models. The deck must define ``vdd`` as the corner's supply, because the
output bridges are ideal sources that swing from 0 to ``vdd`` into kit
standard-cell buffers, never into an analog switch. ``build/cal_ctrl.vvp``
comes from ``make cosim``.

The phase finder assumes that the output detector follows the output side
whose peak comes 90° after the peak of ``tonep``. If the slave inverts on the
way, that detector must take the other output side.

Flow
----

``flow/run.sh`` takes ``cal_ctrl`` through the OpenROAD flow on ihp-sg13g2 at
a 1000 ns period, with the slow and fast corners repaired together under a 5 %
derate (``flow/cal_ctrl.sdc``). It then runs the flow's KLayout DRC and writes
the worst setup and hold slack of each corner with the routed parasitics
(``flow/corners.tcl``). ``make flow-figures`` runs it into ``build/flow`` with
two cores and prints the figures, which ``flow/figures.py`` reads from the
flow's reports.

======================  =======================================================
Figure                  Source
======================  =======================================================
violations              router DRC and antenna counts, plus KLayout DRC items
setup_slack_slow_ns     ``7_corner_slack.rpt``, slow corner
hold_slack_slow_ns      ``7_corner_slack.rpt``, slow corner
setup_slack_fast_ns     ``7_corner_slack.rpt``, fast corner
hold_slack_fast_ns      ``7_corner_slack.rpt``, fast corner
======================  =======================================================

The density rules of the KLayout deck (Activ, GatPoly and metal density with
their fill rules) are not counted, because a block cannot meet them without
the chip's fill. They stay in the report database, and the chip-level DRC
must check them.

The setup slack is about 300 ns because the tightest paths are the half-cycle
ones into the falling-edge strobe flops, against a 200 ns output budget. The
inputs are given 1 ns of minimum delay after the clock, since both
comparators change only after their strobe, and ``en`` has no hold check
because it only clears the reset synchroniser.

A run took about 15 minutes on two cores, most of it in detailed routing.

Results
-------

These figures come from the RTL (testbenches and d_cosim) and from the routed
layout (flow), with the files as they are here.

=======================  ========  ======================================================
Figure                   Value     Run
=======================  ========  ======================================================
failures                 0         ``make logic-figures`` and ``make logic-gate-figures``
unknown_outputs          0         ``make logic-figures`` and ``make logic-gate-figures``
violations               0         ``make flow-figures``, density rules left out
setup_slack_slow_ns      298.788   ``make flow-figures``
hold_slack_slow_ns       0.542     ``make flow-figures``
setup_slack_fast_ns      299.376   ``make flow-figures``
hold_slack_fast_ns       0.112     ``make flow-figures``
ready_us                 281.204   ``make cosim-figures``, from ``en`` rising
=======================  ========  ======================================================

The planted fault ``tests/faults/logic_half_lsb.patch`` leaves ``half`` low at
ready. With it applied to a copy the testbench reports 28 failures, two in
every case that reaches ready.
