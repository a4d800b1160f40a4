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

The integrator ramps continuously with the replica's current, and a Miller
op-amp needs an input of I Cc / (Cint gm1) to keep that ramp going, about 4 mV
at 0.3 uA. That is 4 % of the 100 mV across the replica. The error is the same
in the coarse search and in lock, so the bank absorbs it, but it shifts the
chosen trim down by about one step and rho up to about 0.18. It is listed with
the master's offset in ``signoff/pending`` (master_offset), since an
auto-zeroed or faster integrator is the fix.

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
