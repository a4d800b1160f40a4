Notes on the logic
==================

Failures met while building ``cal_ctrl``, its benches and its flow, each with
its cause and fix.

Testbench crash in Icarus
-------------------------

The first build of ``tb_cal_ctrl`` crashed vvp with a segmentation fault as
soon as the first case ran. The cause was variables declared inside the body
of a ``for`` loop in automatic tasks and functions, which Icarus 13 cannot
run. Every such variable is now declared at the top of its task or function.

A fault the testbench could not see
-----------------------------------

A change of ``COARSE_CODE`` from 13 to 16 in the RTL passed the testbench,
because the testbench set the parameter itself on the instance. The instance
now takes the RTL's default, and the testbench checks the bank code in every
coarse strobe against its own value of 13.

Unknown outputs before the first clock
--------------------------------------

The reset test first counted all 21 outputs as unknown. ``en`` was declared
with the initial value 0, which makes no negedge event, so the asynchronous
clear waited for the first clock edge. The testbench now drives ``en`` low from
its unknown start value at time 0, as a power-up would.

Comparisons in ngspice scripts
------------------------------

In a ``let`` line of the counter deck, ``>`` was read as an output redirect
and the count came out empty. The decks use ``gt`` instead.

Kit models in the cosim deck
----------------------------

The first run of ``cosim_cal_ctrl.sp`` stopped at the kit buffers with
``Unknown model type psp103va``, because the PSP model is an OSDI library that
ngspice loads from the kit's ``.spiceinit``. ``make cosim-figures`` copies that
file beside the generated decks and sets ``PDK``.

Detailed routing that did not settle
------------------------------------

With the platform's own routing tracks the detailed router took one and a half
to two minutes an iteration on this small block and still had 148 violations
after its third iteration. The stock track file gives Metal2 to Metal5 the
same pitch in x and y, which misses the cell grid (sites 0.48 um wide, rows
nine 0.42 um tracks high). ``flow/make_tracks.tcl`` lays the tracks at 0.48 um
in x and 0.42 um in y on Metal1 to Metal5, and ``flow/fastroute.tcl`` lowers
the global router's capacity by 30 %. Routing then ends clean after its fourth
iteration.

Density rules in the block DRC
------------------------------

The flow's KLayout DRC first reported 13 items. All of them were density rules
(Activ, GatPoly and Metal1 to Metal5 density and their fill variants), each
over the whole 150 um die, because a block this small cannot reach chip-level
density on its own. The chip's fill has to meet them, so ``flow/figures.py``
leaves those rules out of ``violations`` and counts every other rule. The
report database keeps the density items.

Antenna count
-------------

The router's antenna report file stays empty when there is nothing to report,
so an empty file could not be told from a run that never wrote one. The
antenna and routing counts are read from the router's metrics
(``5_2_route.json``) instead, and a missing metric fails.

Tone phase lost near a sampling edge
------------------------------------

The first finder took the first negative tone sample after the positive run as
the release slot and wanted both periods to agree in every slot. On the whole
circuit at tt it found no phase with the bench's tone at 36°, and at 0° it
released one slot off and the corner came out +10.7 %. There were three
causes. A sample close to a crossing came out differently in the two periods,
which the finder read as no tone. Whole slots placed the release anywhere from
1.0 to 2.0 us after the output peak. And the aux latch's decision reflects the
tone 0.12 to 0.2 us after the strobe edge, which moved every release 0.15 us
early. The finder now takes the length of the positive run as well as its end,
which places the falling crossing within half a cycle, accepts periods that
differ in the one slot next to a crossing, and releases on a half-clock grid
2.5 or 3.0 us after the last positive slot. The logic bench sweeps the tone
phase in 1° steps at d = 0.12 and 0.2 us with a random ±50 ns zone and loses
no phase.

Release window wider than the grid allows
-----------------------------------------

We aimed for every release 1.5 to 2.25 us after the output peak. The spread
itself fits, 0.5 us of half-cycle quantisation, 0.08 us of latch delay and
0.1 us of random zone against a 0.75 us window, but the grid moves the range
in 0.5 us steps only. A release 2.5 us after the last of three positive slots
gives 1.75 to 2.43 us over both sweeps, and 2.0 us would give 1.25 to
1.93 us. We kept 2.5 us, whose range is centred 0.21 us from 1.875 us against
0.29 us for the other. The release offset is the parameter ``RELEASE_HALVES``
should the detection sweep favour the earlier range.

The separate latch clock (next section) moved every aux sample half a cycle
later, to the latch clock, and the decision now reflects the tone a little
before that edge, by the preamp's lag. We first assumed a decision 50 to 150
ns after the latch clock and moved the offset to 3.0 us, which gave 1.81 to
2.49 us with 1050 late releases. The aux path alone (the deck of
``benches/aux_lag.py`` with no resistor on the tone lines, nominal devices,
the tone's crossing bisected against one latch edge) then showed the decision
47 to 53 ns before the edge at tt, fast_hot and slow_cold, which would have
put releases up to 2.6 us. With 40 kohm on each tone line the preamp's input
capacitance makes the lag 145 to 178 ns over the five corners (``make
aux-lag``: 159 ns at tt, 174 at slow_cold, 178 at slow_hot, 146 at fast_cold
and 145 at fast_hot), and the offset is back at 2.5 us (``RELEASE_HALVES`` 5).
The logic bench sweeps the lag at 100 and 200 ns and gives 1.56 to 2.24 us,
with no late release.

Comparator latch fired on an unsettled preamp
---------------------------------------------

Each comparator made its latch clock from ``strobe`` or ``astrobe`` through an
RC delay of about 200 ns inside the cell. That slow ramp into standard cells
stopped the transient, and the latch fired before the preamp had settled. The
cells now take the preamp enable and a latch clock as two inputs, and
``cal_ctrl`` drives both. ``strobe`` stays high for a whole cycle from the
same instant as before, ``latch`` rises 500 ns after it and falls with it, and
the read is unchanged. ``astrobe`` is high for whole cycles and ``alatch`` is
high in their second halves, so the tone still gets ten rising edges.

Bank at a cleared code between fine steps
-----------------------------------------

A fine decision that cleared its bit left the bank at that code until the next
step set the next trial bit, up to 4 us later, and a first decision of too
high left code 0 and kicked the master by up to -10 %. The decision now clears
its bit and sets the next trial bit at the same edge, and the logic bench
checks that a trial bit is set in every half cycle between the decisions.

Last fine decision after done
-----------------------------

With releases at cycle 25.0 to 29.5 of a step, the last strobes of the late
slots landed on cycle 280, where the fine phase had already ended, so the LSB
kept its trial value in one or two of the ten release slots. The reads now
come at cycle 281 at the latest and ``ready`` rises at cycle 282, 283 to
284 us after ``en``. The logic bench checks that the LSB decision is taken
before ``ready`` in every run, and its sweeps use all ten release slots.

Trim expected at the nearest step
---------------------------------

The phase sweeps draw the true trim at random, and the first run reported 32
wrong trims, all with a true trim 0.46 to 0.54 of a step above a whole code.
The coarse search is offset by 2.5 bank LSB, 1.6 %, which is 0.46 of a 3.5 %
trim step, not one half, so it rounds up only from 0.54 of a step. The
earlier phase cases had hand-picked trims away from that band. The bank can
only move the offset in half-LSB steps (2.5 LSB is 0.46 of a step, 3.0 LSB
is 0.55), so the rounding cannot be made exact this way. The testbench still
expects the nearest step. A trim that misses it only inside that band is
printed as ``coarse_rounding_misses`` (32 in the sweeps of ``make
logic-figures``) and listed in ``signoff/pending``, and any other wrong trim
is a failure.

A keyword as a variable name
----------------------------

The first build of the new testbench stopped with syntax errors at a variable
named ``before``, which is a SystemVerilog keyword (``solve ... before``). It
was renamed.

Coarse search rounded from 0.54 of a step
-----------------------------------------

The testbench's model put the coarse decision at the bank offset alone, 2.5
LSB or 0.46 of a trim step, so a true trim between x.50 and x.54 ended one
step low, and ``make logic-figures`` listed 32 such trims. The circuit itself
sat lower still, because the coarse integration read low (Master, bias and
top-level notes). The coarse reference bit is now sized so that the decision
falls half a step above the poly target, and the model takes that half step,
so the search ends at the nearest step and the count is 0.

Coarse integration window
-------------------------

The integrator reset used to let go on a rising edge, one packet before the
replica had run a whole cycle, and the aux latch read the running integrator
0.15 to 0.2 us after its clock. The reset now lets go on the falling edge of
the step's first cycle, ``lock`` runs the master's hold over cycles 1 to 8 and
drops before cycle 9, and the aux comparator reads the hold. The routed flow
still ends with no violation (setup slack 298.543 ns slow, hold slack
0.122 ns fast, ``make flow-figures``).

Longer fine steps did not place
-------------------------------

With 45-cycle fine steps, the tone read in cycles 55 to 64 and the fine
search from cycle 70, synthesis gave 565 cells against 470, and global
placement stopped on the 100 um core (105 % utilisation, then 101 % on a
110 um core once the pin-density allowance was added). The step decode
compares the counter with release cycles that are no longer multiples of
eight. The core is now 130 um on a 180 um die, and ``make flow-figures``
ends with no violation (setup slack 298.607 ns slow, hold slack 0.093 ns
fast). The tone read could not simply start later, because ``no_tone`` is
registered at cycle TONE_START + 10 and the no-tone stop at FINE_START
needs it a cycle earlier.
