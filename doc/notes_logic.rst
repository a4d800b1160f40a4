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
