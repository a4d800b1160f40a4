Calibration logic
=================

``cal_ctrl`` (``rtl/cal_ctrl.sv``) runs the power-up calibration once every
time ``en`` rises. It counts 1 MHz clock cycles and walks through four phases:
a start-up wait, the open-loop coarse search of the poly trim, the lock of the
master with the tone-phase measurement, and the fine binary search of the
capacitor bank. At cycle 292 it raises ``ready`` and then holds its codes until
``en`` falls. The counter also gives every event its slot in the tone period,
because the tone is exactly clk/5 and every fine step starts on a multiple of
five cycles.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
clk          in         1 MHz clock
en           in         enable, low clears every register at once
cmp          in         main comparator, 1 when the slave output's peak is above the
                        reference peak (corner too high)
aux          in         aux comparator, 1 when the master's hold is above its reset level
                        (coarse, poly too high) or when ``tonep`` > ``tonen`` (lock)
code[4:0]    out        bank code, 16 is nominal
half         out        half-LSB bank bit
cref         out        coarse reference bank bit
trim[3:0]    out        poly trim, 8 is nominal, a higher code is more poly
ready        out        both codes are final
mux          out        1 puts the tone on the slave input
byp          out        1 bypasses the replica NMOS group
int_rst      out        1 resets the master integrator
lock         out        1 runs the master's sample and hold (coarse integration, and
                        the closed loop from cycle 51)
aux_sel      out        aux comparator input, 0 for integrator and ``vref``, 1 for the tone
pd_rst       out        1 holds both peak detectors in reset
pd_acq       out        1 lets both peak detectors acquire, 0 with ``pd_rst`` 0 freezes them
strobe       out        main comparator preamp enable
astrobe      out        aux comparator preamp enable
cal_on       out        1 biases the detectors and comparators
latch        out        main comparator latch clock
alatch       out        aux comparator latch clock
===========  =========  ==================================================================

``pd_acq`` follows ``pd_rst`` in the port list, which is also the order of the
d_cosim output list. Each comparator is a preamp and a StrongARM latch with
two clock inputs. The preamp enable turns the preamp on, and the latch clock
rises exactly half a clock (500 ns) later, so the latch fires on a settled
preamp. The comparator itself has no RC delay. Both comparators decide on the
rising edge of their latch clock and hold their output until the next one.

Most outputs change on the rising clock edge. ``pd_rst``, ``pd_acq``,
``strobe`` and ``latch`` sit on a half-clock grid, ``alatch`` is high in the
second half of its cycles, and ``int_rst`` falls mid-cycle in the coarse
search (see Half-cycle outputs).

Sequence
--------

Cycle 0 starts at the second rising edge after ``en`` rises, where the reset
synchroniser lets go (see Reset). Ready therefore comes 293 to 294 us after
``en``.

=========  =========  ===========================================================================
Phase      Cycles     Outputs
=========  =========  ===========================================================================
start      0 to 9     ``mux`` 1, code 16, trim 8, ``byp`` 1, ``cref`` 1, ``int_rst`` 1, ``cal_on`` 1
coarse     10 to 49   code 13 with ``half`` 1 and ``cref`` 1, ``byp`` 1, four trim steps of 10 cycles,
                      ``lock`` 1 in cycles 1 to 8 of each step
lock       50 to 69   ``byp``, ``cref`` and ``half`` 0, code 16, ``int_rst`` 1 in cycle 50,
                      ``lock`` 1 from cycle 51, ``aux_sel`` 1, ``astrobe`` 1 in cycles 55 to 64
fine       70 to 291  five bank steps of 45 cycles, the last decision at cycle 291 at the latest
done       from 292   ``half`` 1, ``ready`` 1, ``mux`` 0, ``cal_on`` 0, ``pd_rst`` 1, codes held,
                      ``lock`` stays 1
=========  =========  ===========================================================================

Coarse step
~~~~~~~~~~~

The trim is searched from its top bit down. In the first cycle of a step the
trial bit is set and the integrator is reset for half a cycle. The reset lets
go on the falling edge, and the integrator then takes eight charge transfers
(cycles 1 to 8). ``lock`` makes the master's sample and hold follow the
integrator after each transfer, and it drops before the sample of cycle 9, so
the hold keeps the value of the falling edge of cycle 8. The replica has then
run for exactly eight clock periods against eight whole packets. ``astrobe``
is high for cycle 9, ``alatch`` rises half a cycle into it, and the aux
comparator reads the frozen hold against a second hold that kept the
integrator's reset level. If ``aux`` reads 1 at the next edge the trial bit is
cleared, and that edge also sets the next trial bit.

=============  ======================================================
Cycle in step  Action
=============  ======================================================
0              trial bit set, ``int_rst`` 1 for the first half
1 to 8         eight charge transfers, ``lock`` 1, hold sampled after each
9              ``lock`` 0, ``astrobe`` 1, ``alatch`` 1 for the second half
next 0         ``aux`` read, 1 clears the trial bit
=============  ======================================================

The first build released the reset on a rising edge and let the aux latch read
the integrator itself. That gave nine packets against about 8.2 us of replica
current, because the latch fires 0.15 to 0.2 us after its clock, and the
search ended about three steps low (Master, bias and top-level notes).

During the search the bank sits at ``COARSE_CODE`` (13) with ``half`` set, and
the coarse reference bit is sized so that the decision falls half a trim step
above the poly target. The search therefore ends at the nearest step. For
example, a string whose ideal trim is 9.7 ends at 10, where a search without
the offset would stop at 9, and one at 9.4 ends at 9. The bank alone gives
1.6 % of the offset, 0.46 of a 3.5 % step, and the reference bit the rest,
because the bank moves only in half-LSB steps.

Tone phase
~~~~~~~~~~

In lock, ``astrobe`` is high from cycle 55 to the end of cycle 64, two tone
periods, and ``alatch`` rises on the ten falling edges in between. Slot k of
the tone is cycle 55 + k, and the same slot recurs at every cycle whose count
is k modulo 5. The slave output lags the tone by 90° at f0, so its peak falls
on the tone's falling zero crossing, and that crossing is what we look for.
The aux comparator decides on the tone as it was d = 100 to 200 ns before
``alatch`` rises, because its preamp's input capacitance sits behind 40 kohm on
each tone line. The sample of a slot is therefore taken 0.3 to 0.4 us after
the slot's rising edge.

The tone is positive for half a period, 2.5 cycles, so each period shows a run
of two or three positive slots, and the run's length tells us more than its
position alone:

- Three positive slots ending at slot L put the falling crossing between the
  sample of slot L and half a cycle after it.
- Two positive slots ending at slot L put it between half a cycle and a cycle
  after that sample.

Either way the crossing is known within half a cycle. The release is placed
``RELEASE_HALVES`` (5) half cycles after the edge of slot L for a run of
three, and one half cycle later for a run of two. In half cycles from the
edge of slot 0 that is ``release_half`` = (2L + 5 + 1 for a run of two) modulo
10, and every fine step releases in the same half-cycle slot.

A sample within about 50 ns of a crossing can come out either way, and only
one sample at a time can be that close, because the crossings are 2.5 cycles
apart. The two periods may then differ in that one slot, at one end of the
run, so that one of them shows a run of three and the other a run of two.
We take the slots that are positive in both periods, the run of two. The
crossing then sits within 50 ns of a boundary of the half cycle that the run
of two gives, and the release is off by those 50 ns at most. Any other pattern
no tone can make:

- a period with no positive slot, all five positive, four, or two separate runs
- two valid periods that differ in more than one slot

The logic then stops at cycle 70 with ``mux`` 0 and ``cal_on`` 0, code 16,
``half`` 0 and the trim it found, and ``ready`` stays low. The master keeps
tracking, so the filter runs master-tuned and the fault shows as ``ready`` low.

Here is a worked example with d = 0.15 us and the falling crossing 3.3 us
after the edge of slot 0. The samples fall at 0.35, 1.35, 2.35, 3.35 and
4.35 us and the tone is positive from 0.8 to 3.3 us, so slots 1 and 2 read 1
in both periods (0 1 1 0 0). The run of two ends at slot 2, which gives
``release_half`` = (4 + 5 + 1) modulo 10 = 0. The release therefore comes on
the rising edge of slot 0, 5.0 us after the edge of slot 0 and 1.7 us after
the output peak. In the fine steps this is cycle 25.0 of each step.

Had the crossing been at 3.36 us, the sample of slot 3 would have been 10 ns
from it. If the first period read 0 1 1 1 0 and the second 0 1 1 0 0, the
slots positive in both would be 0 1 1 0 0, a run of two ending at slot 2. That
gives ``release_half`` = 0 as before, a release 5.0 us after the edge of slot 0
and 1.64 us after the peak. If both periods had read slot 3 as 1, the run of
three would give ``release_half`` = (6 + 5) modulo 10 = 1 and a release at
5.5 us, 2.14 us after the peak.

The release delay after the output peak is 2.0 us + d - u, where u (0 to
0.5 us) is the place of the crossing within its half cycle. The random zone
widens u by 50 ns at both ends. With d from 100 to 200 ns every release falls
1.56 to 2.24 us after the peak, inside the wanted window of 1.5 to 2.25 us.
The grid moves the range in 0.5 us steps only, so the lag on the tone lines
is what centres it. Without the 40 kohm the lag was about 50 ns, and the range
would have started at about 1.50 us, on the edge of the bench's window.

Fine step
~~~~~~~~~

The bank is searched from code bit 4 down, 45 cycles a bit, steps starting at
cycle 70 + 45i. The first trial bit comes with code 16 at cycle 50. Every
later trial bit is set by the decision before it, at the same edge, so the
bank never rests at a code whose trial bit has been cleared. With the release
slot r = ``release_half`` (0 to 9), every event sits on the half-clock grid:

======================================  ==========================  ==================
Event                                   Half cycle in step          Cycle in step
======================================  ==========================  ==================
release (``pd_rst`` 0, ``pd_acq`` 1)    50 + r                      25.0 to 29.5
freeze (``pd_acq`` 0)                   70 + r                      35.0 to 39.5
``strobe`` rises                        71 + r                      35.5 to 40.0
``latch`` rises                         72 + r                      36.0 to 40.5
``strobe`` and ``latch`` fall           73 + r                      36.5 to 41.0
``cmp`` read                            73 + r                      36.5 to 41.0
decision and next trial bit             74 + r (r even),            37.0 to 41.0
                                        73 + r (r odd)
``pd_rst`` 1                            74 + r                      37.0 to 41.5
======================================  ==========================  ==================

Both detectors acquire exactly 10.0 us, two tone periods, and hold from the
freeze until ``pd_rst`` rises. ``cmp`` is read 1.0 us after the strobe rises,
at the edge where both comparator clocks fall.
For even r that is a falling edge, and a falling-edge flop keeps ``cmp`` for
the rising edge that takes the decision. The read and the reset fall inside
the step for every r, for the last bit at cycle 291 at the latest, which is
why ``ready`` waits for cycle 292. From
each decision to the next release the master has 33.5 us to settle on the new
trial code. The steps were 40 cycles (28.5 us) until the master was seen still
moving at the decisions (Master, bias and top-level notes, Tune settling before
the fine decisions), and the lock phase gave up ten cycles to keep ``ready``
inside 300 us.

For the first example above (r = 0) the first fine step releases at cycle
95.0, freezes at 105.0, turns the preamp on at 105.5, clocks the latch at
106.0, reads at 106.5, and decides and resets the detectors at 107.0.

Half-cycle outputs
------------------

``pd_rst`` and ``pd_acq`` are made by rising-edge flops, and when r is odd
each is taken from a falling-edge flop that copies it half a cycle later. The
strobe's rising-edge flop is high in cycle 10 of the fine window (counted from
the release) for even r and in cycle 11 for odd r. For odd r that flop is the
strobe, and for even r its falling-edge copy is. The select (bit 0 of
``release_half``) is set at cycle 65 while all these flops rest and then stays
put, so the selection cannot glitch.

``latch`` is the AND of a rising-edge flop that is high in cycle 11 of the
fine window and the strobe's falling-edge copy. For even r the flop rises
while the copy is high and the copy then falls, and for odd r the copy rises
while the flop is high and the flop then falls. Only one input moves at a
time, and the pulse is the second half of the strobe either way.

``astrobe`` is a plain rising-edge flop, high for whole cycles. ``alatch``
must give each of the ten tone samples in a row its own rising edge, so it is
the XOR of a falling-edge flop that toggles in every ``astrobe`` cycle and a
rising-edge flop that copies it half a cycle later.

In the coarse search ``int_rst`` is the AND of its rising-edge flop and the
inverse of a falling-edge flop that copies the coarse reset, so the reset lets
go half a cycle after it starts, with one input moving at a time.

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
RELEASE_HALVES  5        half cycles from the edge of the last of three
                         positive tone slots to the peak-detector release
==============  =======  ===================================================

Verification
------------

``make logic-figures`` runs two Icarus testbenches and prints their figures.
The model of the analog side in ``rtl/tb_cal_ctrl.sv`` answers both
comparators from a chosen true trim and bank code, with a 3.5 % trim step and
a 0.64 % bank LSB. In the coarse search its aux comparator answers 1 when the
trial trim lies more than half a step above the true trim. In lock it signs the
tone as it was d after ``alatch`` rises, and at random from a fixed seed when
the tone is within 50 ns of a zero crossing then. Its main comparator answers
right only after an acquisition that starts in the release window, lasts
10.0 us and is strobed 0.5 us after the freeze, and it drives the right answer
on ``cmp`` only from 0.6 to 1.05 us after the strobe rises, the opposite
before and after. A read at the wrong time or a bad acquisition therefore
shows in the code.

The testbench records every output 100 ns into each half cycle and checks it
against the sequence above. It works out the release slot from the aux answers
it gave, and separately checks each release against the true tone. These are
the checks, each counted in ``failures``:

- every control output in every half cycle, and the reset values
- the coarse trial bits, the bank code in every half cycle against the
  search, and a trial bit set between the fine decisions
- release on the half-clock grid and inside the window (``WINDOW_MIN`` 1.5 us
  and ``WINDOW_MAX`` 2.5 us after the output peak). A release after 2.25 us,
  the end of the detectors' first window, is counted in ``late_releases``
  (0 in ``make logic-figures``), listed but not failed
- ``pd_acq`` rising with the release, 10.0 us of acquisition, the strobe
  0.5 us after the freeze and 1.0 us high, ``latch`` rising 0.5 us after the
  strobe and falling with it, ``pd_rst`` rising at least 1.0 us after the
  strobe
- ``astrobe`` high for at least 499 ns at every ``alatch`` rise
- 14 aux latch clocks, five main strobes with one latch clock each, the LSB
  decision taken before ``ready``
- the final trim at the nearest step and the code at the search's floor
  (with ``half`` set at ready), ``ready`` at cycle 292 and within 300 us of
  ``en``. A trim on the step below the nearest one, which a search without
  the half-step offset would give, is printed as ``coarse_rounding_misses``
  (0 in ``make logic-figures``) and not counted in ``failures``
- the phase found whenever the model finds one (a lost phase fails), and none
  from a pattern no tone can make

=================================  ================================================================
Case                               What it shows
=================================  ================================================================
codes beyond the range             trim and code stop at 0 and at 15 and 31
no tone, aux low or high           ``ready`` stays low, code 16, trim found, ``mux`` and ``cal_on`` 0
five patterns no tone can make     periods two slots apart, four positive slots, two runs, an inner
                                   slot flipped, a slot flipped away from the run: no phase
en low mid-search                  outputs return to reset at once, and the next run is exact
tone phase sweep at d = 0.1 us     360 phases in 1° steps with random trim and code: no phase lost,
                                   every release in the window, all ten release slots used, and
                                   runs with differing periods met
tone phase sweep at d = 0.2 us     the same at the other end of the aux lag
=================================  ================================================================

The tone phase of the sweeps is that of ``tonep`` - ``tonen`` at the start of
cycle 0. Each sweep prints the range of release delays after the output peak.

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
both comparator inputs and kit buffers on its outputs. It prints ``ready_us``,
the first release after ``en`` (``release_us``, on a rising edge), the
acquisition time (``acquire_us``), ``code`` (10) and ``trim`` (6).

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

The setup slack is about 300 ns because the tightest paths run from the
falling-edge flops to the half-cycle outputs (``strobe``, ``latch``,
``alatch``, ``pd_acq`` and ``pd_rst``). They start half a cycle late and have
a 200 ns output budget. The inputs are given 1 ns of minimum delay after the
clock, since both comparators change only after their latch clock, and ``en``
has no hold check because it only clears the reset synchroniser.

A run took about 4 minutes on two cores, most of it in detailed routing.

Results
-------

These figures come from the RTL (testbenches and d_cosim) and from the routed
layout (flow), with the files as they are here.

===========================  ========  ======================================================
Figure                       Value     Run
===========================  ========  ======================================================
failures                     0         ``make logic-figures`` and ``make logic-gate-figures``
release_delay_lag100_min_us  1.556     ``make logic-figures``, sweep at d = 0.1 us
release_delay_lag100_max_us  2.139     ``make logic-figures``, sweep at d = 0.1 us
release_delay_lag200_min_us  1.653     ``make logic-figures``, sweep at d = 0.2 us
release_delay_lag200_max_us  2.236     ``make logic-figures``, sweep at d = 0.2 us
unknown_outputs              0         ``make logic-figures`` and ``make logic-gate-figures``
coarse_rounding_misses       0         ``make logic-figures`` and ``make logic-gate-figures``
violations                   0         ``make flow-figures``, density rules left out
setup_slack_slow_ns          298.607   ``make flow-figures``
hold_slack_slow_ns           0.513     ``make flow-figures``
setup_slack_fast_ns          299.300   ``make flow-figures``
hold_slack_fast_ns           0.093     ``make flow-figures``
ready_us                     293.204   ``make cosim-figures``, from ``en`` rising
release_us                   96.704    ``make cosim-figures``, first release from ``en``
acquire_us                   10        ``make cosim-figures``
===========================  ========  ======================================================

Each sweep met the random zone in 70 of its 360 runs, and the two periods
differed in 40 runs at d = 0.1 us and in 31 at d = 0.2 us, with no phase
lost.

The planted fault ``tests/faults/logic_half_lsb.patch`` leaves ``half`` low at
ready. With it applied to a copy the testbench reports 1448 failures, two in
every one of the 724 cases that reach ready.
