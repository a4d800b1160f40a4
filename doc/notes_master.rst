Master, bias and top-level notes
================================

These are the failures met while bringing up the master loop, the bias and the
whole circuit, each with its cause and fix. Every figure here is from a
schematic run at tt (27 degC, 1.2 V) unless it says otherwise.

Replica saw the bank's reference dip
------------------------------------

The first master locked with vtune at 0.875 V where the replica sweep asked
for 0.70 V, so the slave came out about 7 % fast. The bank takes 0.3 pC from
vtop at every clock. Through the ladder's 22 kOhm the dip recovers within p1,
so the bank samples the undisturbed vtop, while the replica sees the average,
which sits 7 mV lower. Two-stage followers (``opamp_int`` as a unity buffer)
now drive vtop and vref inside the master. The lock then came to 0.704 V,
within 0.5 % of the replica sweep.

Integrator output ran out of range
----------------------------------

With the transfer in p2 and a 1 pF integrator, every reset released into the
replica's ramp first, and the integrator output fell to 0.13 V before the first
packet. The output stage then left saturation and the virtual ground moved by
4 to 5 mV, a 5 % error of the replica's current, which moved the coarse search
by one and a half steps. The transfer now happens in p1, right after the
rising clock edge that releases the reset, so the sawtooth starts upwards. The
PMOS follower that shifted vtune up by |VGS| left the integrator near 0.2 V in
lock. It was replaced by a unity NMOS-input follower, so the integrator runs at
the vtune level (0.6 to 0.95 V).

Integrator's dynamic error
--------------------------

The integrator ramps with the replica's current between packets, and the
Miller op-amp needs an input of about slope / (2 pi GBW) to keep that ramp
going. With 2 pF the slope is 0.15 V/us and vg stood 2.2 mV above vrefb all
through the ramp (hand run of the coarse deck at tt, trim 8). The average of
vg over the cycle stays within 0.2 mV of vrefb, because vg dips by about
45 mV at every transfer, so the replica's own current is hardly affected. The
packet is what carries the error. The right plate leaves vg at the end of p1
with those 2.2 mV on it, so every packet is 2.3 % too large, and the coarse
search ended 0.7 step low even with the integration window mended. The
coarse search now integrates on 8 pF (see Coarse search below the rule). In
lock the error is the same at every code and the bank absorbs it. It is
listed with the master's offset in ``signoff/pending`` (master_offset).

Coarse search below the rule
----------------------------

The whole circuit chose trims 1 to 3 steps below the rule that the benches use
(tt 5 against 7.9). ``benches/coarse.py`` confirms the cause on the master
alone. It resets, integrates and reads the master exactly as one coarse
decision does, at the trims around the rule, and interpolates the trim at
which the decision changes sign. The rule's nearest step needs that threshold
half a step above ``trim_rule``. With the first build's timing (reset released
on a rising edge, the aux latch reading the integrator 0.2 us into the tenth
cycle) the threshold at tt sat at 4.96 against 8.41, 3.45 steps low. Nine
packets met 8.2 us of replica current, a 9.8 % bias, which is 2.7 steps, and
the integrator's dynamic error made the rest (hand run of the coarse bench at
tt with the 2 pF integrator, schematic).

The integration window is now exact. The reset lets go on the falling edge of
the step's first cycle, eight packets follow, the master's hold samples the
integrator after each of them, and the hold stops on the falling edge of
cycle 8. The aux comparator then reads the frozen hold in cycle 9 (Calibration
logic, Coarse step). That left the threshold 0.78 step low at tt, and the
dynamic error took 0.7 of it (see Integrator's dynamic error). The coarse
search therefore integrates on 8 pF. A 6 pF MIM joins the 2 pF integrating
capacitor through a switch that ``byp`` closes, and a second switch shorts it
at vg in lock, so the loop gain in lock is unchanged. vg then stands 0.6 mV
above vrefb as p1 opens, and the dynamic error falls to 0.27 step at tt. One
step is about 12 mV at the hold.

Over the corners the remaining error ran from 0 (fast_cold) to -0.63 step
(slow_hot), about -0.4 step in the middle. Part of it is static and part
dynamic. The static part is the replica's poly against the coarse switched
capacitor with the integrator taken out, -0.2 step at the slow corners and
+0.17 step at fast_hot, so the 28-unit string and the bank do not follow the
7-unit string and the 10 pF of the rule exactly. The coarse reference bit was
made about 50 fF smaller (0.49 pF), which moves the decision up by 0.4 step.
At tt the threshold then sits at 8.50 against 8.41, 0.09 step above the half
step (hand runs of the coarse bench, schematic, before the reset-level hold
below). The bench now also clocks the aux comparator on the hold and the
reset-level hold, as the circuit does. In that form it has not been run at
the corners yet (``make coarse-decisions``), so the whole-circuit runs below
are the figures of record.

Aux comparator kicked the hold
------------------------------

With the aux comparator reading the hold against ``vref``, the whole circuit
at tt ended at trim 2. A run of the same deck to 48 us showed why. When the
aux preamp turns on, its 300 um2 input pair lifts whatever drives it. The
hold, a 0.5 pF node, rose by 75 to 110 mV, while ``vref`` on the ladder with
its 2.4 pF rose by 15 mV, so every decision read 'poly too high'. The hold is
now compared with a second hold of the same size, which takes the
integrator's reset level through the same gate while ``int_rst`` is high, with
a dummy gate for the follower's input. Both rise together by about 106 mV,
the difference shrinks to about half by the charge sharing, and 1 to 4 mV of
kick is left over, about 0.1 to 0.3 step. The integrator's offset and the
vrefb buffer's offset now cancel as well. The same 48 us run then ended the
coarse search at trim 8 (hand runs at tt, schematic).

Master loop rang at half the clock rate
---------------------------------------

At fast_cold with the trim set by the rule (15), the master bench's hold
alternated by about 38 mV from one clock to the next and the ringing lost only
about 5 % a clock, so ``overshoot_pct`` read 22.7 % at trim 15 and 15.0 % at
trim 14 (hand run of the master bench at fast_cold before the change below,
schematic). The cause is the replica's gate charge. The NMOS group sits at vg,
so when vtune steps, its gate capacitance pushes a charge into vg that moves
the integrator back by almost the same step (about 0.95 of it at fast_cold)
before the next sample. That is a negative feedback through one clock with a
gain near 1, and it rings at half the clock rate. With a 4 pF integrator the
ringing was gone but the loop slowed to about 20 us at fast_cold. Instead,
vtune now reaches the gates through 200 kOhm, 2.6 us with the 13 pF of gates,
so a step of the hold spreads over several clocks and the half-clock mode dies
out. The step response at fast_cold is then monotonic, with a time constant
of about 10 us that the gate charge sets, since it adds to Cint at low
frequency.

Master loop oscillated
----------------------

With a 1 pF integrator and a 5 uA follower, the master settled into a period-2
limit cycle with vtune near 0.95 V and the hold swinging 0.3 V between
clocks. The follower slewed at 0.38 V/us into 13 pF of gates, far slower than
the sampled loop, and the 5 ns sample pulse only settled 87 % of the hold
through the small transmission gate. The follower now runs at 10 uA, the gate
is twice as wide, and the integrator has 2 pF. The loop then settles without
overshoot at tt with a time constant of about 10 us.

Whole-circuit run time
----------------------

The first whole-circuit transient ran at about 15 s of CPU per simulated
microsecond, so 300 us would take over an hour. PSP evaluations dominate (about
13 us each, over 400 MOS), and the 1 MHz edges keep the time step short. The
delay cells of ``nonoverlap`` and the code-pin buffers were removed, and the
calibration bench first used trapezoidal integration with reltol = 2e-3, which
halved the iterations in an 8 us comparison, but see the next note.

Time step collapsed in the whole-circuit transient
--------------------------------------------------

With the tone at 18 degrees the whole circuit at tt stopped at 145.01 us with
'timestep too small' (trouble with node ``ibias``), 10 ns after a falling
clock edge, at the end of the master's sample pulse as ``p2`` rose. The bias
line itself sat still at 0.3299 V through the last 200 points, while the
clock, the phases and the bridge currents rang from step to step, which is
the trapezoidal rule's own ringing. Runs of the same deck with itl4 = 50,
reltol = 1e-3, vntol = 10 uV, a 2 pF pad capacitance on ``ibias`` or a 1 TOhm
shunt all stopped at the same instant or earlier (70.6 to 85.0 us). Gear
integration stopped at the first aux decision of the coarse search
(32.65 us) instead, 150 ns after ``astrobe``. Gear with a 1 TOhm shunt from
every node to ground (``rshunt``) ran to the end, and the bench now uses it.
We read it as nodes with no DC path, such as the plates of the switched-off
bank bits and the middle of an open T-switch, leaving Newton's matrix
nearly singular when a latch fires. The shunt draws 0.3 pA at a 0.3 V hold,
under 2 % of the detectors' 20 pA leakage budget. The whole transient at tt
then took 25.3 CPU minutes (``signoff sim signoff/leewaytune.toml calibration
--corner tt``, schematic).

Time step collapsed at slow_cold with trtol 7
---------------------------------------------

With ``set xtrtol=7`` (ngspice's own trtol, which it lowers to 1 for XSPICE
decks) and the bench's 20 ns step, the whole circuit at slow_cold stopped at
25.017 us with 'timestep too small', 17 ns after a falling clock edge, on
``ibias`` with the sparse solver and with no cause recorded under KLU. The
same deck at tt ran to its end in 12.1 CPU minutes. It is the stop of review
row 32 again, so the circuit's slow corner is still fragile, and trtol only
decides whether the run gets through. The bench now pairs trtol 7 with a
5 ns maximum step, which the master-alone sequence bench also needs for
accuracy (see Simulation speed).

Tone phase lost when a zero crossing meets a clock edge
-------------------------------------------------------

The first whole-circuit runs put the bench's tone at 0 degrees, so its falling
zero crossing fell exactly on the rising clock edges where the aux comparator
samples. The finder still saw a pattern, but the release slot it chose was one
off, and the corner at tt came out +10.7 % (code 29, trim 5). Moving the tone
to 36 degrees only moved the problem to the rising crossing (0.7 mV of tone at
the 64.5 us sample, from a hand run that saved the aux comparator), and then
the two periods disagreed, so at tt and fast_hot no phase was found and ready
stayed low. With a clk/5 tone the two crossings are 2.5 clocks apart, so one
of them is always within a quarter clock of an edge. The fix belongs in
``cal_ctrl``: a sample next to a sign change must be allowed to differ between
the two periods, and the release slot must follow the crossing that is
further from an edge. The finder now reads both crossings, lets the one
sample next to a crossing differ between the periods and places the release
on a half-clock grid (Calibration logic, Tone phase). The bench places the
tone at 18 degrees, a quarter clock off both crossings, and the late tone of
the plan is still to be run as a separate case. A hand run at tt with the
tone at 18 degrees on the old logic stopped with a time-step error at
145 us (see Time step collapsed in the whole-circuit transient). With the new finder, the frozen detectors and
gear integration, the whole circuit at tt calibrates to +0.61 % (code 14,
trim 5, ready at 283.5 us, ``signoff sim signoff/leewaytune.toml calibration
--corner tt``, schematic).

Comparator at slow_cold
-----------------------

At slow_cold the whole-circuit transient stopped with a time-step error at the
first aux decision of the coarse search, and a hand run of ``detect_step`` at
slow_cold showed the comparator making no decision inside its window. One
suspect is the preamp's RC clock delay, built from rhigh, whose resistance
rises by about 15 % at -40 degC, but the failure has not been traced further.
The comparator's latch clock now goes from the RC through an inverter of
our own with 10 fF on its output before the kit inverter (Peak detection and
comparison), and with gear integration the whole circuit at slow_cold runs
to ready and calibrates to +0.86 % (``signoff sim signoff/leewaytune.toml
calibration --corner slow_cold``, schematic). Its slowest decision in the
detection sweep is 232 ns after the clock, inside the 0.5 us strobe. At
slow_hot the same run stops with a time-step error at 42.63 us, 130 ns after
the aux comparator's clock in the last coarse step. A rerun of that deck from
0 to 42.7 us with every node saved passed the same instant, so the failure
depends on the step history and is not yet traced.

Time step collapsed at slow_hot in the coarse search
----------------------------------------------------

With the hold sampling the integrator in the coarse search, the whole circuit
at slow_hot stopped with 'timestep too small' at 16.01 us (trouble with node
``clk``), in the sample pulse of the second transfer of the first coarse
step, while every node around the hold stood still. The sample line, its
inverse and the hold had no wire load. With 5 fF on ``samp`` and ``sampb``
and 20 fF on the hold (its run to the aux mux), a rerun of the same deck passed
45 us, and the whole transient at slow_hot now runs to its end (see Whole
circuit at the corners). The cause is not traced further than that, so it may
come back with another step history.

Whole circuit at the corners
----------------------------

Each figure below comes from ``signoff sim signoff/leewaytune.toml calibration
--corner X`` on the schematic, with the tone at 18 degrees. The trim must come
within 0.6 step of ``trim_rule``.

==========  ==========  ====  ====  =================  ========
Corner      trim_rule   trim  code  corner_error_pct   ready_us
==========  ==========  ====  ====  =================  ========
tt          7.909       8     13    +0.153             283.5
slow_hot    2.440       2     7     -3.491             283.5
fast_cold   14.950      15    15    +0.616             283.5
fast_hot    13.859      14    8     -2.107             283.5
==========  ==========  ====  ====  =================  ========

slow_cold has no full run yet. The same deck stopped at 55 us, after the last
coarse decision, chose trim 3 against a rule of 3.142 (hand run of the
calibration deck with the slow_cold models at -40 degC and 1.08 V,
schematic), so its code and corner error are still to be shown.

Before these changes the same runs chose trim 5 at tt, 11 at fast_cold and 12
at fast_hot, and slow_hot stopped at 42.63 us. Now rho comes to 0.172 at tt
(180 mV of overdrive), 0.220 at slow_hot (261 mV), 0.174 at fast_cold
(109 mV) and 0.192 at fast_hot (239 mV). The corner error at slow_hot, near the edge of the ±4 %, is left
by the fine search (code 7), not by the trim. Its cause is not traced here.

Master bench at the rule's trim
-------------------------------

The master bench now sets the trim by the rule's nearest step, as the thd
bench does, and repeats the code step one trim lower, where the NMOS carry
more of the string (``band_overshoot_pct``). The step runs from 60.5 us to
140 us, so the lock transient from reset has died out before it. Figures come
from ``signoff sim signoff/leewaytune.toml master --corner X`` on the
schematic. rho is that of the replica after the step.

==========  ====  ======  =============  ==========  ===========  ===================
Corner      trim  pm_deg  overshoot_pct  rho         band trim    band_overshoot_pct
==========  ====  ======  =============  ==========  ===========  ===================
fast_cold   15    98.51   4.14           0.110       14 (0.136)   5.60
fast_hot    14    97.81   2.31           0.119       13 (0.137)   2.68
slow_hot    2     96.37   1.50           0.126       1 (0.154)    1.76
tt          8     97.43   2.17           0.101       7 (0.133)    2.82
slow_cold   3     96.96   2.85           0.106       2 (0.143)    3.84
==========  ====  ======  =============  ==========  ===========  ===================

One trim step below the rule gives rho 0.136 at fast_cold in this bench, short
of the 0.18 at the top of the band, because the step to code 24 takes the
replica's share down. A run at rho 0.18 is still to be made.

Master mismatch run
-------------------

``make master-mismatch`` runs the master alone at tt with ten fixed seeds
(1 to 10, the kit's mismatch sections). For each seed it prints the coarse
threshold against the rule and the replica's error against the switched
capacitor after lock at code 16, and then their mean and sigma. Its one run
failed at every seed, because the shared bias lines in ``benches/coarse.py``
still lacked the bias block's ``pdlevel`` port. The port is now in place, but
the run has not been repeated, so no figure exists.


slow_cold stopped at a clock edge
---------------------------------

The whole circuit at slow_cold stops with a time step too small, 7 ns after a
falling clock edge (27.0 us into the calibration deck, 59.0 us with 1 pF on the
bias pin). ngspice blames ``ibias``, but a dump of every node over the last
steps of the 27 us stop shows the non-overlap clock's delay leg instead. Its RC
ramp crosses the switching point of a standard-cell buffer, whose inner node
carries no capacitor, and Newton loses that node. The comparator's delay line
met the same trap.

We tried the comparator's cure: each leg into an inverter of our own with
10 fF on its output, then a standard-cell inverter. With it the slow_cold
calibration ran to its end (``signoff sim signoff/leewaytune.toml calibration
--corner slow_cold``, extracted core): -0.341 %, code 20, trim 3 against a
trim_rule of 3.143, q_fit 0.7114, ready at 283.5 us, 376.2 uA, 36.8 CPU
minutes. The master bench at slow_cold still gave 2.8 % overshoot. The tt
calibration with the same cell, however, stopped with a time step too small at
70.16 us, 160 ns after a falling clock edge (cause unrecorded), where the cell
as committed runs to its end. A dump of every node there shows the aux
comparator's delay line: its slow ramp had just switched our own inverter, and
the inverter's output (``late``, 0.05 to 0.42 V over the last steps) was
crossing the switching point of the standard-cell inverter that makes
``clkd``. So the trap is not cured by one more inverter of our own, and the
cell was put back. Both delay lines need an edge that crosses the standard
cell's threshold fast before the leg change can be taken.

Both delay lines are now gone from the standard cells' inputs. The comparators
take their latch clock from the logic half a clock after the preamp enable, so
their RC is removed. In the non-overlap cell each RC leg now drives two
inverters of our own, the first with 10 fF and the second with 5 fF on its
output, and the second hands the standard cells an edge as sharp as their own.
A standalone run of the cell into 100 fF per phase (nominal passives) gives a
gap of 7.0 ns and a sample pulse of 6.9 ns at tt, 6.3 and 6.2 ns at ff, 1.32 V,
-40 degC, and 8.9 and 8.7 ns at ss, 1.08 V, -40 degC.

We first tried chains of six kit delay cells (``sg13g2_dlygate4sd3_1``) in each
leg, for a gap of 1.5 to 2.8 ns. The master bench then stopped at its initial
time point at fast_cold and 0.6 ns after a falling clock edge at 72.0 us at
slow_hot, and the whole circuit at tt stopped 1 ns after a falling clock edge
at 178.0 us, so the chains were not kept.

Replica did not track the slave over temperature
------------------------------------------------

The replica's triode NMOS was one 8u/28u device and RQ's one 8u/4.79u,
against 8u/7u in every other slave string. The threshold of this device
depends on its length, so per unit of string the 28u device conducted 12 to
16 % more than the 7u one and the 4.79u device 4 % less, and both differences
moved with temperature. ``make tracking`` holds the master at code 16 and
trim 8 at tt, lets it lock for 120 us and then compares, at that vtune, four
7-unit slave strings (small signal, both ends at vcm) with the replica
(between vtop and vref, its current taken at the vref end as the integrator
sees it). Schematic, ``runs/master.toml`` bench ``tracking``.

Every triode device of the replica and of RQ is now the slave's unit device.
The replica has four in series. RQ has two in parallel in series with five
in parallel, 0.7 of a 7-unit string's NMOS where 4.79 units would want 0.684,
and 4.81 units of poly make up the rest, so RQ over R stays 0.689 and Q is
kept. Two groups of three (2/3) with 4.847 units matched as well at the tt
lock, but they left RQ 1.2 % high per unit at the top of the tune range at
fast_cold, and the core's string_scaling check failed.

That left 0.35 % of drift, which was the replica's gate current. At 125 degC
the four devices draw about 1.3 nA from vtune, against 0.31 uA of replica
current, and with the group at vg all of it was integrated as replica
current (0.2 nA at -40 degC). The group now sits at the vtop end, where the
gate current goes into the vtop buffer. To keep the group centred on vcm the
ladder was turned round: vtop is one unit (VDD/160) above vcm and vref
twelve units below it, so the span is still 13 units.

=====================================  ========  ========  ========
string ratio (4 R7 over the replica)   -40 degC  27 degC   125 degC
=====================================  ========  ========  ========
8u/28u replica, 8u/4.79u RQ            1.0340    1.0192    1.0157
unit devices, group at vg (W 12u)      1.0004    1.0013    1.0039
unit devices, group at vtop (W 12u)    0.9988    0.9986    0.9989
=====================================  ========  ========  ========

The last row spreads 0.04 %, and RQ over one 7-unit string reads 0.6889,
0.6887 and 0.6886 (it was 0.6937, 0.6888 and 0.6873). The centre of the
replica's NMOS group sits 0.4 to 1.3 mV above vcm. The first row's replica
locked at vtune 0.674, 0.714 and 0.745 V, the last at 0.645, 0.663 and
0.715 V, lower because the devices are now wider (see Tune range at
slow_hot).

Tune range at slow_hot
----------------------

With the codes held, slow_hot gave vtune 0.797 V at code 16, 0.901 V at
code 24 and 0.907 V at code 28, so the master had no range left above about
code 22. A hand run of the master alone at slow_hot (ss, 125 degC, 1.08 V,
trim 2, code 28, schematic) showed where it stopped. The integrator and the
hold went on to 1.04 V, but the tune buffer's output stayed at 0.908 V. Its
NMOS input pair works under a PMOS mirror load, whose diode held the pair's
drains at 0.58 V, so the input device left saturation once the hold passed
about 0.9 V. The static need was larger still: the replica against the bank
(trim 2) asked for 0.80 V at code 16 and 1.09 V at code 31.

Two changes give the range. Every triode device is now 12u/7u (W/L 12 per
unit instead of 8), which takes the same NMOS resistance at two thirds of
the overdrive. The buffer's PMOS loads are 24u wide (ng=4) instead of 6u,
which lowers their |VGS| and lets the output reach 1.005 V at slow_hot and
1.09 V at fast_cold (DC sweep of the buffer alone, schematic). The 24 pF of
gates now sit behind 100 kOhm instead of 200 kOhm, for the same 2.7 us.

The wider devices run at two thirds of the overdrive, so the NMOS distort
more. ``signoff sim signoff/leewaytune.toml thd --corner fast_cold,slow_cold``
(schematic) gives -73.35 and -73.59 dB at 400 mVppd, against -60 dB and the
-70 dB stretch goal; the worst corner was -77.4 dB with 8u devices.

In a master-alone run held at slow_hot and stepped through codes 16, 24, 28,
30 and 31 every 40 us, vtune reached 0.801, 0.882, 0.941 and 0.972 V, and at
code 31 the buffer was at its knee (hold 44 mV above vtune). This is more
than the static estimate of 0.91 V at code 31, which took the bank with its
half bit set and the switched-capacitor resistor as ideal. At fast_cold, stepped down through codes 8, 4, 2
and 1, vtune settled at 0.609 to 0.592 V, which the buffer follows within
15 mV. Codes up to 30 therefore have headroom at slow_hot, and code 31 is at
the edge.

Tune settling before the fine decisions
---------------------------------------

The master loop's time constant is Cint over the replica's transconductance
to vtune, about Cint R Vov / (V rho) with V the 97.5 mV across the replica.
In the master-alone run above (slow_hot, codes 16 to 31, schematic) it came
to about 18 us, and vtune still moved 6 to 7 mV in the last 5 us of each
40 us step. Two ways to speed it up failed. A 1 pF integrating capacitor
(with 7 pF for the coarse search) doubled the integrator's dynamic error,
and the same run then needed vtune 0.91 V at code 24 instead of 0.80 V and
ran out of range from code 28. Moving the replica's NMOS to vtop had already
taken its gate charge (3.6 pF) out of vg, where it added to Cint, and the
18 us is after that change.

The fine steps are now 45 cycles, which gives the master 33.5 us from a
decision to the next release (Calibration logic, Fine step). The calibration
bench prints ``settle_mv``, the largest change of vtune's one-clock average
over the five clocks before each rise of the main latch clock, and
``ripple_mv``, the raw peak-to-peak there. The raw node dips by about 2 mV
for 150 ns after every falling clock edge, the vtop buffer's kick through
the replica's gates, so its peak-to-peak does not show the settling.

``signoff sim signoff/leewaytune.toml calibration --corner CORNER``, whole
circuit, extracted core:

=========  ====  ====  ==========  ======  =========  =========  ========
Corner     code  trim  error (%)   q_fit   settle_mv  ripple_mv  ready_us
=========  ====  ====  ==========  ======  =========  =========  ========
tt         14    8     -0.318      0.7058  0.162      2.724      293.504
slow_hot   14    2     +0.629      0.7109  0.142      2.676      293.504
=========  ====  ====  ==========  ======  =========  =========  ========

The settle figures were taken from the runs' own transients with the
bench's settling function after the runs had printed the raw figure as
``settle_mv``. Both searches stayed at codes 8 to 16, where vtune is low and
the loop fast. From code 24 up at slow_hot the master-alone run says the
loop is still too slow for 1 mV, so a search that goes there (a part that
needs a high code at slow_hot) decides on a moving vtune.

Corner against the code at slow_hot and fast_cold
-------------------------------------------------

With the bank code and the trim held (the calibration bench's held mode,
``signoff sim signoff/leewaytune.toml calibration --corner CORNER --at
hold_code=4,16,27 --at hold_trim=T``, whole circuit, extracted core), the
master tracks for 200 us and the slave's corner is read at the vtune it
settles to. The trim is the one the coarse search picks at that corner.

===========  ====  =====  ==========  ===========  ============
Corner       trim  code   vtune (V)   error (%)    per code (%)
===========  ====  =====  ==========  ===========  ============
slow_hot     2     4      0.6049      -6.139
slow_hot     2     16     0.7054      +1.830       0.664
slow_hot     2     27     0.9041      +8.430       0.600
fast_cold    15    4      0.5998      -8.266
fast_cold    15    16     0.6369      +0.214       0.707
fast_cold    15    27     0.7032      +6.882       0.606
===========  ====  =====  ==========  ===========  ============

The per-code figure is over the step from the row above. Before the changes
above, slow_hot gave 0.797 V and -1.59 % at code 16, and codes 24 and 28
differed by only 0.16 % because the tune buffer had stopped. At code 27 the
slow_hot master was still creeping by 0.5 mV over the last 20 us of its
200 us, and it sits about 100 mV below the buffer's knee.

Switched-capacitor resistor in lock
-----------------------------------

``make sc-accuracy`` runs ``benches/sc_accuracy.py`` on the master alone at
every corner and at codes 4, 16 and 27. For each code it takes the bank's
capacitance C from an AC run of ``cap_bank``, picks the trim whose replica
comes nearest 1/(f C) at vtune = 0.75 V, and then holds vtune with a source
and moves it until the integrator's drift over ten clocks shows the bank and
the replica within 0.05 % (``unbalance_pct``). The master's own loop would need
10 to 30 us per time constant, far longer than the few tens of clocks we can
afford. The replica's current is integrated by the simulator on 1 pF through an
ammeter at its top. The bench prints it against C (vtop - vref) f, with vtop
and vref taken from the ladder (``error_pct``), and also the replica's
resistance from its own average voltage (vtopb against the average of vg)
against 1/(f C) (``tuning_pct``). Every ``error_pct`` must lie within 0.3 %.

Note that the deck which picks the trim still builds the replica as the former
``rmos`` string of 28 units, with one triode device at its low end, and not as
``rmos_replica``, which the master and the lock deck use. It only chooses the
trim at which the master is then locked and measured, so the errors below are
those of the real master, but at a trim that can differ from the one the
present replica would pick. The figures on commit 863a1a4 were made this way.

Where the charge went
~~~~~~~~~~~~~~~~~~~~~

We split the packet by reading vtopb, vrefb and vg just before each phase
ends. The packet is C ((vtopb - vrefb) at the end of p2 + (vg - vrefb) at the
end of p1), and at slow_hot, code 24, those terms account for the whole error
(hand runs of the master deck with the bench's probes, schematic).

* The integrator's dynamic error is by far the largest term. While the
  replica's current ramps the output, the Miller op-amp needs slope / GBW at
  vg, and the bank's right plate leaves vg with it as p1 opens. At slow_hot,
  code 27, vg stood 1.80 mV above vrefb at the end of p1 (+2.1 % of the
  packet). The term is Csc f / (Cint 2 pi GBW), so it grows with the code and
  with temperature as GBW falls. It is a surplus, not a loss: the bank takes
  more charge than C (vtop - vref), and more when hot. The note on the
  integrator's dynamic error above assumed the bank would absorb it because it
  was the same at every code. It is not.
* The replica's triode NMOS draws gate current from vtune, and that current
  reaches vg beside the replica's own. The integrator balances both against
  the bank, so the replica's current falls short by the gate current. A DC
  operating point of the 28-unit string at fast_hot gives 1.3 nA at
  vtune = 0.65 V and 3.7 nA at 0.75 V (0.5 % and 1.2 %), and at tt 0.55 nA at
  0.75 V. This is the loss at 125 degC that grows with the code, because higher
  codes need more vtune.
* The reference buffers' finite gain leaves vtopb 0.17 mV and vrefb 0.03 mV
  below the ladder at slow_hot with ``opamp_int`` (-0.16 %), and 0.30 and
  0.17 mV with the new buffers below (-0.14 %). Their ringing had mostly died
  out by the end of p2 in the master alone (0.04 to 0.14 mV left at slow_hot,
  code 24).
* The integrator's finite gain moves vg by 0.16 mV when its output goes from
  0.65 to 0.77 V at fast_hot (0.15 %).
* Leakage through the off reset and coarse switches into vg is a few pA
  (ammeters at every branch of vg, tt, code 16).

Fixes
~~~~~

The integrator's reference is now taken from vrefb through 147 kOhm, and
46 fF from the integrator's output feeds it, with 0.3 pF to ground. During a
ramp the reference is lowered by R C times the slope, 6.8 ns against a 1/GBW
that we estimate at 7 to 13 ns over the corners, so vg meets vrefb as p1 opens. The network
passes no DC and the average of vg is unchanged. Fed back positively, the
output reaches the op-amp's reference at an eighth only at high frequency,
below the Cint feedback factor of 0.35 in p1. We set R C so that the error
is centred over the corners. 9.4 ns moved every corner by -1.1 to -2.1 %
(then tt -0.56 to -0.61 %, slow_cold -0.71 to -0.86 %), which was too far. A fixed
R C cannot follow GBW over temperature, so 0.2 to 0.3 % of spread remains.

The reference buffers are now a Miller op-amp of their own (``opamp_ref``)
with a 10 uA input stage, a 30 uA output stage and 2 pF of compensation, in
place of ``opamp_int``. As followers with the bank on the output (6.1 pF in
all) ``opamp_int`` had 32 degrees of phase margin at slow_hot and tt, and
``opamp_ref`` has 60 degrees (fast_hot) to 78 degrees (slow_cold) with a
unity-gain frequency of 3.7 to 6.8 MHz, and 75 to 93 degrees on the 2.4 pF
decoupling alone (AC of the follower loop from a 5 uA bias source, with the
input at vref and at vtop, schematic). At slow_hot, code 27,
the bank's kick at the start of p2 (-16 mV) overshoots by 4.2 mV once and is
within 10 uV of its final value 250 ns before p2 ends. With ``opamp_int`` it
rang at ±11 mV with a 200 ns period and was still 0.2 mV off 400 ns into the
phase. The two buffers take 40 uA more than before.

Results
~~~~~~~

``error_pct`` before (the committed master) and after the two changes, from
``make sc-accuracy`` (schematic):

==========  ====  ==============  =============
Corner      Code  Before (%)      After (%)
==========  ====  ==============  =============
tt          4     +0.847          -0.032
tt          16    +1.070          +0.082
tt          27    +1.254          +0.121
slow_cold   4     +1.095          -0.130
slow_cold   16    +1.175          -0.161
slow_cold   27    +1.324          -0.122
slow_hot    4     +1.103          +0.087
slow_hot    16    +1.413          +0.131
slow_hot    27    +1.754          +0.245
fast_cold   4     +0.776          +0.034
fast_cold   16    +0.850          -0.033
fast_cold   27    +0.690          -0.140
fast_hot    4     +0.686          -0.414
fast_hot    16    -0.207          -1.235
fast_hot    27    +0.120          -1.038
==========  ====  ==============  =============

Every corner but fast_hot is now within 0.3 %. fast_hot fails at every code,
and the replica's gate current accounts for most of it (vtune 0.65 V at
code 4, 0.75 V at codes 16 and 27). Before the change the integrator's surplus
hid it. The fix belongs to the replica string: less gate area at vg, or a
gate current that the slave's strings see in the same proportion.

``tuning_pct`` now reads +0.20 to +0.58 % outside fast_hot (+0.80 to
+1.76 % there), against -0.38 to -1.28 % before. The replica sees the average
of vg, which the transfer pulls about 0.5 to 0.9 mV below vrefb, and the bank
does not see that average.

The integrator loop still holds with the compensation network in it
(``signoff sim signoff/leewaytune.toml master --corner X``, schematic; the
bench's loop deck carries the same network and ``opamp_ref``):

==========  ======  =============  ===================
Corner      pm_deg  overshoot_pct  band_overshoot_pct
==========  ======  =============  ===================
tt          77.75   2.38           3.18
slow_cold   76.66   3.29           4.53
slow_hot    78.45   1.60           2.01
fast_cold   77.21   4.69           6.27
fast_hot    79.71   2.57           3.03
==========  ======  =============  ===================

The phase margin was 96 to 99 degrees before. It fell because the network
feeds part of the output back to the op-amp's reference, and the overshoot
rose by 0.1 to 0.6 points.

The coarse search integrates on 8 pF, where the compensation scales with the
slower ramp as well. Its reference bit was sized against the dynamic error
that is now cancelled, so the decision threshold moved up by 0.21 step at tt,
from 8.384 to 8.599 against the 8.409 it should meet (``edge_error_steps``
-0.025 before, +0.190 after, search trim 8 both times, ``signoff sim
runs/master.toml coarse --corner tt``, schematic). The other corners have not
been run.

The replica's gate current at fast_hot was taken out of vg by moving the
replica's NMOS group to the vtop end (Replica did not track the slave over
temperature). The next section has both changes together.

Replica, range and switched capacitor together
----------------------------------------------

With the unit triode devices, the turned ladder, the reference buffers and the
ramp compensation in one tree (commit 4a46888), the whole circuit calibrated
at every corner (``signoff sim signoff/leewaytune.toml calibration --corner
CORNER``, extracted core, 5 ns maximum step):

==========  ====  ====  ==========  =========  ==========  ===========
Corner      Code  Trim  Error (%)   trim_rule  settle_mv   Idd (uA)
==========  ====  ====  ==========  =========  ==========  ===========
tt          17    8     +0.010      7.909      0.098       460.2
slow_cold   18    3     +0.159      3.143      0.180       420.2
slow_hot    17    3     -0.133      2.440      3.812       433.3
fast_cold   17    15    -0.244      14.950     0.174       499.3
fast_hot    14    15    -1.412      13.859     0.130       494.2
==========  ====  ====  ==========  =========  ==========  ===========

Every corner is within ±1.5 %, but two figures were off. slow_hot's first
fine decisions came while vtune still moved 3.8 mV in 5 us, and fast_hot
chose trim 15 where the rule asks for 13.86. The coarse bench (``make
coarse-decisions``, same commit) put the threshold 0.19 step above the half
step at tt, 0.035 at slow_cold, 0.14 at slow_hot and 0.47 at fast_cold. The
compensation had taken away most of the integrator's dynamic error, which the
coarse reference bit was sized to offset. The bit is now 0.515 pF instead of
0.49 pF, which moves every threshold down by about 0.2 step. fast_hot's
coarse run did not finish in time, so its threshold is known only from the
whole circuit's trim.

``make sc-accuracy`` on the same commit read +0.02 to +0.33 % (tt, code 27,
+0.331 %; slow_hot, code 16, +0.321 %), and fast_hot, code 27, stopped its
lock search at 0.0503 % unbalance after its four runs. The compensation's
resistor went from 147 to 151 kOhm (6.9 ns) to centre the error, which the
network moves by about -0.6 % per ns at tt, and the search now has six runs.
On commit 863a1a4 (``make sc-accuracy``, schematic) every error but one is
within 0.3 %:

==========  ==========  ==========  ==========
Corner      Code 4 (%)  Code 16 (%) Code 27 (%)
==========  ==========  ==========  ==========
tt          +0.192      +0.147      +0.310
slow_cold   -0.048      -0.009      +0.044
slow_hot    +0.107      +0.267      +0.127
fast_cold   +0.080      +0.103      +0.074
fast_hot    +0.264      +0.182      +0.091
==========  ==========  ==========  ==========

tt at code 27 misses by 0.01 % and stays in ``signoff/pending``
(sc_accuracy). The resistor moved the errors by only -0.02 to -0.07 %, less
than the -0.1 % we expected, and the spread of about 0.3 % between slow_cold
and the hot corners is what a fixed R C leaves when the integrator's GBW
moves with temperature.

The tracking run on the same commit (``make tracking``, schematic, code 16,
trim 8) gives a string ratio of 0.99969, 0.99910 and 0.99897 at -40, 27 and
125 degC, a spread of 0.072 %, with RQ over one 7-unit string at 0.6891 to
0.6886 and vtune at 0.637, 0.648 and 0.710 V.

Three attempts at slow_hot's settling are recorded. The fine steps went from
40 to 45 cycles, which left 3.8 mV at slow_hot. A 1 pF integrating capacitor
ran out of range at slow_hot before the ramp compensation (Tune settling
before the fine decisions). With the compensation in place, 1 pF (and 7 pF for
the coarse search) halves the loop's time constant, but the master bench at
fast_cold then overshot by 34.95 % against 12.99 % with 2 pF (15 % allowed),
with a phase margin of 69.5 degrees (``signoff sim
signoff/leewaytune.toml master --corner slow_hot,fast_cold``, schematic). The
master's gain per clock grows as the NMOS beta, which is 3.95 times higher at
fast_cold than at slow_hot, so one integrating capacitor cannot give both
corners a fast and damped loop. A gain that follows the corner (for example
an integrating capacitor chosen by the trim, which the coarse search already
ties to the process) is the next step. slow_hot's settle_mv stays in
``signoff/pending``.

Tune low-pass against the loop's damping
----------------------------------------

The master bench's second step, one trim below the circuit's, overshot by
24.7 % at fast_cold and 22.9 % at slow_cold (clean-clone CI of 863a1a4,
limit 15 %), while slow_hot settled with a time constant of about 18 us at
its own trim. An AC run of the replica alone (vg held at vref, vtop at the
ladder, 1 V of AC on vtune, schematic) gives the loop's transconductance
and the charge that a vtune step puts into vg:

==========  ====  ==========  =============  ============
Corner      trim  vtune (V)   dI/dvtune      into vg
==========  ====  ==========  =============  ============
slow_hot    2     0.789       0.110 uA/V     0.19 pF
slow_hot    3     0.790       0.102 uA/V     0.19 pF
fast_cold   15    0.671       0.305 uA/V     0.16 pF
fast_cold   14    0.650       0.424 uA/V     0.17 pF
==========  ====  ==========  =============  ============

With the NMOS group at vtop the gate charge that the 100 kOhm low-pass was
put in for is small against Cint, so the loop is an integrator, Cint over
dI/dvtune (17.3 us at slow_hot, trim 2, with 2 pF), behind a lag of about
3.4 us: the 2.7 us of the low-pass and about 0.7 us of follower and sample.
The two poles of that loop give 12.7 us at slow_hot, where the master bench
measured 12.4 us from the step's remainder after 30 us. The lag makes
slow_hot faster, nearer critical damping, and the 4.1 times higher gain of
fast_cold one trim low leaves that corner underdamped.

Two changes were run on the master bench (``signoff sim
signoff/leewaytune.toml master --corner X``, schematic, 140 us steps), with
``settle`` the change of vtune's one-clock average over 40 to 45 us after
the step, as before a fine decision:

==========  ==================  ========  =============  ===================  ===========
Corner      Variant             trim      overshoot_pct  band_overshoot_pct   settle (mV)
==========  ==================  ========  =============  ===================  ===========
fast_cold   100 kOhm, 2 pF      15 / 14   13.08          24.70                
slow_cold   100 kOhm, 2 pF      3 / 2     8.20           22.90                
slow_hot    100 kOhm, 2 pF      2 / 1     1.66           2.51                 1.246
fast_cold   20 kOhm, 1 pF       15 / 14   5.14           9.42                 0.003
slow_cold   20 kOhm, 1 pF       3 / 2     3.71           9.56                 0.002
slow_hot    20 kOhm, 1 pF       2 / 1     1.35           2.12                 0.646
fast_cold   20 kOhm, 2 pF       15 / 14   5.40           6.99                 0.004
slow_hot    20 kOhm, 2 pF       2 / 1     1.70           2.49                 1.462
==========  ==================  ========  =============  ===================  ===========

The first rows are the CI figures, and settle was taken in a separate run.
With 1 pF the step at slow_hot needed 36 mV more vtune at code 24 (0.789 V
against 0.753 V), and the whole circuit at slow_hot (``signoff sim
signoff/leewaytune.toml calibration --corner slow_hot``, extracted core)
lost the loop in its first fine step: at code 24, vtune climbed from
0.747 V to 0.957 V over the 45 us without settling, and settle_mv read
17.5 mV. It still ended at code 16, trim 3, +0.60 %, and fast_cold and
fast_hot ended at +0.29 % and -1.29 % (trim 15 at both). 1 pF was not kept.

The master now has the 20 kOhm low-pass with 2 pF. The whole circuit then
calibrates at slow_hot to -0.16 % (code 17, trim 3, settle_mv 3.73, the
same as before), at tt to -0.007 % (code 17, trim 8) and at fast_cold to
-0.26 % (code 17, trim 15), with the transient at 14.4 to 17.0 CPU minutes
on a lightly loaded machine (``signoff sim signoff/leewaytune.toml
calibration --corner X``, extracted core). slow_hot's settling therefore
stays in ``signoff/pending``. What it needs is a loop gain that follows the
NMOS overdrive, which is set by temperature as much as by process, so the
trim (3 at slow_cold and at slow_hot) cannot choose it.

Coarse search at fast_hot
-------------------------

The whole circuit at fast_hot keeps choosing trim 15 where the rule asks for
13.86, and the master-alone coarse bench had said 13 (threshold 13.82). A
run of the whole circuit to 56 us with the master's nodes saved (hand run of
the calibration deck at fast_hot, extracted core) shows hold minus href at
the aux latch of -35.9, -13.3, -5.1 and -1.2 mV at trims 8, 12, 14 and 15,
so every aux decision kept its bit. The bench read +0.74 mV at trim 14. The
tone is not the cause: with the tone at zero the circuit read the same to
0.02 mV.

The difference is leakage into the reset-level hold, which stays frozen for
the 9 us from the reset's release to the aux decision, while the hold is
sampled every clock. At fast_hot href rose by 7.8 mV over that time in the
circuit and fell by 8.2 mV in the bench, whose mux had its off side
grounded. A DC operating point of the mux alone at fast_hot (a side on at
0.23 V) puts 0.84 nA into each a-side node with the off side at vcm, while
VDD feeds 1.9 nA into the mux through the PMOS n-wells, and draws 1.76 nA out
with the off side at 0 V, through the off NMOS. Single-trim hand runs of the
coarse deck at trim 14 give hold minus href before the aux preamp turns on,
and href's drift over the integration:

==============================  ================  ==============
Mux's off side                  before the kick   href drift
==============================  ================  ==============
grounded (the former bench)     -1.0 mV           -8.2 mV
at vcm, as in the circuit       -15.1 mV          +7.8 mV
at 0.23 V, near href            -15.1 mV          +7.7 mV
no mux                          -10.8 mV          +2.6 mV
==============================  ================  ==============

The coarse bench now ties the mux's off side to vcm, as the circuit does,
and its aux column is read at tick 9.95, inside the latch's decision (it was
read at 9.45, 50 ns before the latch fired). ``signoff sim runs/master.toml
coarse --corner fast_hot`` then gives a threshold of 15.38 and trim 15, as
the whole circuit chose, and the aux decisions flip between trims 13 and 14
where the decision level does. Holds of 1.5 pF in place of 0.5 pF moved the
threshold only to 15.03. Without the drift the decision at trim 14 would be
about -7 mV before the kick, a threshold near 14.7 and trim 14.

href's level stays near vref (0.19 to 0.23 V), so its switches need no
PMOS. The mux's reset-level branch and its tone side (within 0.1 V of vcm)
are now NMOS-only, and so is the master's switch onto href. The hold's own
paths keep their full gates. ``signoff sim runs/master.toml coarse --corner
X`` on the changed cells (schematic, mux's off side at vcm):

==========  ==========  ===================  ============  =============
Corner      trim_rule   threshold            search trim   error (step)
==========  ==========  ===================  ============  =============
tt          7.909       8.291                8             -0.118
slow_cold   3.142       3.447                3             -0.194
slow_hot    2.439       2.380                2             -0.559
fast_cold   14.950      15.553               15            +0.103
fast_hot    13.858      14.319               14            -0.040
==========  ==========  ===================  ============  =============

The error is the threshold against the half step above the rule, where the
rule's nearest step needs it. Every search trim is within 0.6 step of the
rule. With the mux changed and the master's PMOS kept, fast_hot read 14.89
(trim 14, 0.11 step from choosing 15) and tt 8.43. ``make aux-lag`` gives the
same lag as before, 145 to 178 ns over the corners.

In the clean-clone CI of 5bf272c (whole circuit, extracted core) the search
chose trim 8, 3, 2, 15 and 14 at tt, slow_cold, slow_hot, fast_cold and
fast_hot, and the corners ended at -0.002, +0.126, +0.237, -0.264 and
-1.268 %. At trim 2 slow_hot's loop is faster (rho higher), and its
``settle_mv`` fell from 3.73 to 1.47 mV, still above 1 mV.
