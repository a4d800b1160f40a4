Simulation speed
================

The whole-circuit calibration bench simulates about 400 MOS through 300 clock
cycles, and every PSP evaluation costs about 13 us. Its CPU time is therefore
set by the number of time points and the Newton iterations at each. Two
settings make the points. ngspice lowers trtol from 7 to 1 in any deck with
XSPICE devices, which the co-simulated logic brings, and the ``.tran`` step of
20 ns is also the maximum step. Before this work the transient took 32 to 39
CPU minutes a corner.

The benches that run the same transient for many samples (offset) or long
records (thd, master) were looked at too. All figures below are from the
schematic, with the extracted slave core in the whole-circuit runs, as
``signoff sim`` simulates it.

Master-alone reference
----------------------

Settings are judged on the master alone, running the calibration's own
sequence (``make master-sequence``, the ``master_sequence`` bench of
``runs/master.toml``, tt). The deck holds the bias, the non-overlap clock, the
master with 13 pF of slave gates on vtune, the aux comparator with its input
mux and tone lag, and the co-simulated logic with its drivers, as in the top
level. The main comparator is left out, and its answers are fixed so that the
fine search walks the code path that tt takes (16, 24, 20, 18, 19). For each
setting the bench prints the input of every coarse decision (hold minus href
at the aux latch clock's rising edge) and vtune at every fine latch clock.

The reference uses gear, reltol = 1e-5, abstol = 1e-13, vntol = 1e-7, trtol 1
and a 2 ns step (535 529 points, 2636 CPU s). It ends at code 19 and trim 8.

.. list-table:: Reference decision inputs (mV)
   :header-rows: 1

   * - Decision
     - Coarse 1
     - Coarse 2
     - Coarse 3
     - Coarse 4
     - Fine 1
     - Fine 2
     - Fine 3
     - Fine 4
     - Fine 5
   * - Input
     - -2.219
     - 15.765
     - 7.262
     - 2.646
     - 709.47
     - 776.95
     - 753.80
     - 729.91
     - 734.74

The coarse inputs are hold minus href, the fine ones are vtune.

Settings tried
--------------

Every run below is one ``signoff sim runs/master.toml master_sequence
--corner tt`` with the setting named in ``SEQUENCE_SETTINGS``. All use gear and
the 1 TOhm shunt of the calibration bench. The error is the largest
difference from the reference over the nine inputs.

.. list-table::
   :header-rows: 1

   * - Setting
     - reltol
     - trtol
     - Solver
     - Max step
     - CPU (s)
     - Points
     - Coarse error (mV)
     - Fine error (mV)
   * - reference
     - 1e-5
     - 1
     - sparse
     - 2 ns
     - 2636
     - 535 529
     - 0
     - 0
   * - xtrtol7
     - 2e-3
     - 7
     - sparse
     - 20 ns
     - 304
     - 35 339
     - 0.66
     - 3.28
   * - xtrtol7_klu
     - 2e-3
     - 7
     - KLU
     - 20 ns
     - 257
     - 35 330
     - 0.65
     - 3.28
   * - rel1e4_x30_klu
     - 1e-4
     - 30
     - KLU
     - 20 ns
     - 752
     - 82 255
     - 0.63
     - 3.27
   * - x7_klu_max5n
     - 2e-3
     - 7
     - KLU
     - 5 ns
     - 389
     - 76 011
     - 0.26
     - 0.47

Three further settings failed. With a 100 ns maximum step and KLU, and with
reltol = 5e-3 and KLU, the run went to its end but the Icarus shim reported
'time reversal' at 32.5, 68.5 and 73.5 us, each a few hundred ps after an aux
decision, where ngspice rejected a step that the logic had already passed. We
do not trust the logic's state after that, and the bench's error check fails
on it. With a 50 ns maximum step and the sparse solver the run stopped at
64.0 us with 'timestep too small' on ``tonep``. abstol = 1e-10 was no faster
than the default after 4.6 CPU minutes and was stopped.

The inputs depend on the maximum step and on almost nothing else. KLU moves
no input by more than 5 uV against the sparse solver, and a twentyfold
tighter reltol with a looser trtol leaves the error where it was. At a 20 ns
step the fine inputs sit about 3 mV above the reference and the coarse ones
0.5 to 0.65 mV. At 5 ns the errors shrink to 0.47 and 0.26 mV. The error
falls roughly in proportion to the step, so the 2 ns reference itself may
still be a few tenths of a millivolt from the converged value. No setting
faster than the reference met the 0.2 mV target. Every setting kept the
sign of every coarse decision, and the nearest to a tie, the first at
-2.2 mV, moved by at most 0.66 mV.

Whole-circuit runs
------------------

The calibration bench now sets ``xtrtol=7``, KLU and a 5 ns step and maximum
step, with its reltol = 2e-3 kept (the master-alone row x7_klu_max5n). Runs of
``signoff sim signoff/leewaytune.toml calibration --corner CORNER``, against
the clean-clone CI run of the tree before the change (trtol 1, sparse solver,
20 ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - CPU (min)
     - Code
     - Trim
     - Corner error
   * - tt
     - before
     - 32 to 39
     - 19
     - 8
     - -0.577 %
   * - tt
     - xtrtol 7, KLU, 20 ns
     - 12.1
     - 19
     - 8
     - -0.586 %
   * - tt
     - xtrtol 7, KLU, 5 ns
     - 17.3
     - 19
     - 8
     - -0.739 %
   * - slow_cold
     - before
     - 32 to 39
     - 21
     - 3
     - -0.065 %
   * - slow_cold
     - xtrtol 7, KLU, 20 ns
     - stopped at 25.0 us
     -
     -
     -
   * - slow_cold
     - xtrtol 7, 20 ns
     - stopped at 25.0 us
     -
     -
     -
   * - slow_cold
     - xtrtol 7, KLU, 5 ns
     - 16.3
     - 21
     - 3
     - -0.055 %

With trtol 7 and the 20 ns step, slow_cold stopped with 'timestep too small'
17 ns after a falling clock edge (on ``ibias`` with the sparse solver), which
is the stop of review row 32 again (see the master notes). The 5 ns step gets
through and is six times closer to the reference, but the target of 10 CPU
minutes a corner is not met. The codes and trims are those of the CI run. At
tt the final vtune came out 2.5 mV lower at 5 ns than at 20 ns (0.7364 V
against 0.7389 V), about the 2.8 mV by which the master-alone fine inputs
moved between the two steps, and the corner error moved from -0.586 % to
-0.739 %. The CI figure at tt therefore carried about +0.16 % from the 20 ns
step. At slow_cold the corner error moved by 0.01 %.

Over CI this gives about 85 CPU minutes for calibration (about 17 a corner)
and 64 for offset, so with the other benches unchanged the clean-clone run
should take about 275 CPU minutes against the 388 measured before, still
above the 150 budget.

Offset bench
------------

The offset bench bisects the comparator's trip point over ten transients. The
operating point charges each detector's coupling capacitor to its input's
value at t = 0, which left the output detector's gate about 57 mV off its
periodic level, and the 5 us of the coupling took the first 44 us of each
run to remove it. The bench now holds both gates at their periodic values at
t = 0 with ``.ic`` (taken from the AC response at 200 kHz, which the bench
already runs) and opens the window 20 us earlier at the same phase, so each
run is 35.87 us instead of 55.87 us. Runs of ``signoff sim
signoff/leewaytune.toml offset --corner tt --samples 5``:

.. list-table::
   :header-rows: 1

   * - Sample
     - Before (mV)
     - After (mV)
     - CPU before (s)
     - CPU after (s)
   * - 1
     - 0.6949
     - 0.6949
     - 174
     - 122
   * - 2
     - 1.5379
     - 1.5379
     - 175
     - 109
   * - 3
     - -1.7723
     - -1.7411
     - 166
     - 113
   * - 4
     - -1.4132
     - -1.4132
     - 159
     - 131
   * - 5
     - 1.6317
     - 1.6317
     - 155
     - 113

Sample 3 moved by 0.031 mV, one step of the final bisection. The times are
wall times of single-threaded runs on a shared machine, 829 s before and
588 s after for the five samples, so the 30 samples of CI should take about
64 CPU minutes instead of 90. Starting the
window 30 us earlier moved sample 1 by 0.11 mV (hand run), and starting it
40 us earlier by 0.75 mV, because the linear AC response misses the
follower's large-signal gate charge and the gate then starts about 1.5 mV
off.

AC sweeps on the extracted core
-------------------------------

With the default sparse solver an AC sweep of the slave with its extracted
core took about 0.25 s a point against 5 ms with the schematic core, although
the extracted netlist only adds 2418 capacitors and 164 poly segments. With
``.options klu`` the calibration's 470-point response at tt took 3 s instead
of 115 s, and no magnitude moved by more than 3 ppm (hand runs of the
calibration bench's response deck). The thd bench spends most of its time in
the 14 AC sweeps of its tune search, and at tt it now runs in about 1 minute
against about 8 and reads -79.46 dB either way (``signoff sim
signoff/leewaytune.toml thd --corner tt``, extracted core, commit 4a46888
with and without KLU). thd, stability and the calibration's response now use
KLU. The noise bench keeps the sparse solver, since KLU breaks ``.noise``.
A transient of the whole circuit to 30 us took 202 s with the extracted core
and 154 s with the schematic core (old settings), so the extraction costs the
transient about 30 %.

Open
----

The 0.2 mV target needs a maximum step near 2 ns, which costs about as much
as the old settings, and a check of the reference itself at 1 ns. A run of the
reference's tolerances at 5 ns was stopped unfinished after 24 CPU minutes.
Fewer time points must now come from the circuit: about 45 % of the master's
points fall in the 16 ns after each clock edge and 31 % are 20 ns steps
(xtrtol7_klu run).

The thd and master benches were not cut in that round (see Benches of CI
cut, below). For thd, one period of settling
and two recorded (``tran 10n 150u 50u 20n`` in place of ``300u 100u``) took
5.6 minutes against 9.1 at tt, but read -75.39 dB against -81.36 dB
(``signoff sim signoff/leewaytune.toml thd --corner tt``, extracted slave
core), so something in the slave still settles after 50 us and the record
was left as it is. The master's loop settles with a
time constant of about 10 us, so its 140 us step run has little to give
without moving ``overshoot_pct``.

Benches of CI cut
-----------------

The clean-clone CI of commit 863a1a4 took 224.8 CPU minutes. Per bench, from
single runs at tt on a loaded machine: the whole-circuit calibration about
19 CPU minutes a corner, the master bench 8.5 (507 s), noise 1.9 (114 s), thd
0.9 (53 s), and the offset bench's 30 samples about 64 (estimated from wall
times). Four changes cut them without moving a figure of record:

* **Noise.** The tune search ran its 13 operating points and AC sweeps with
  the sparse solver, because ngspice runs no ``.noise`` with KLU ('Noise
  simulation is not (yet) supported with option KLU'). ``option sparse`` in
  the control section switches the solver for the next analysis, so the deck
  now loads with KLU and turns the sparse solver on just before the noise
  analysis. Each search step also reads only the gain at 1 kHz and at
  200 kHz (``ac lin 3 1k 200k``; ngspice gives one point for ``lin 2``), since
  a bisection needs only the side of 200 kHz that the corner is on. The
  final check still sweeps in full. At tt the bench took 15.5 CPU seconds
  against 114, with the same vt (0.652783 V) and noise (81.741 uVrms).
* **thd and stability.** The same three-point search: thd at tt took 38 s
  against 53 s and reads -79.46 dB as before, stability 9 s, with every
  phase margin unchanged to the fourth digit (84.2112, 79.0954, 60.9091 and
  63.8533 degrees).
* **Master.** The step runs 95 us in place of 140 us: the code steps at
  45.5 us, ``before`` is the hold's average over 40 to 45 us and ``after``
  over 90 to 95 us. At slow_hot, the slowest loop, the hold is then 9 mV
  above its settled lock and 2.2 mV short of its settled step (hand run of
  the old 140 us deck with the hold written out), so ``step_mv`` reads
  78 mV where 89 mV settle. Over the five corners ``overshoot_pct`` moved
  from 1.66 to 2.10 (slow_hot), 13.08 to 13.31 (fast_cold), 8.20 to 7.70
  (slow_cold) and by under 0.2 elsewhere, and ``band_overshoot_pct`` by
  under 1 point (``signoff sim signoff/leewaytune.toml master --corner X``,
  schematic, before the tune low-pass change of the master notes). The bench
  took 250 to 271 CPU seconds a corner. ``reltol`` 1e-3 (with or without
  KLU) halved a step run again, but moved the hold's peak by 1.5 mV at tt,
  5 points of overshoot on fast_cold's 30 mV band step, so the header's 1e-4
  stays. A 20 ns print step saved 8 %.
* **Offset.** Starting every run 40 us before the window instead of 20 us
  (``.ic`` from the AC response alone) moved all 30 samples by -0.72 to
  -0.80 mV, as the large-signal gate charge predicts, so sigma stayed at
  1.14 mV but the mean went from -0.21 to -0.97 mV. That was not taken.
  Instead the first run of the bisection keeps its 20 us of lead-in, and
  the coupling gates' values 20 us into it, four tone periods before its
  window, start every later run 20 us before the window's phase, each
  moved by the AC share of its own amplitude change. Eight runs narrow the
  16 mV range to 0.0625 mV. Over the 30 samples at tt (``signoff sim
  signoff/leewaytune.toml offset --corner tt``) sigma moved from 1.1344 to
  1.1355 mV and the mean from -0.210 to -0.246 mV, the largest sample moved
  by 0.10 mV, and the bench took 24.7 CPU minutes. ``reltol`` 1e-3 with KLU
  stopped sample 3 with a time step too small at 15.378 us, so the
  tolerances stay.

The clean-clone ``.ci/run`` of commit 28c8b92, with these changes and the
20 kOhm tune low-pass, took 147.0 CPU minutes (8750 s user and 73 s system)
and 23.0 minutes of wall time on 8 cores with nothing else running, against
224.8 CPU minutes on 863a1a4, when runs outside CI shared the machine. The
calibration transient took 14.8 to 18.2 CPU minutes a corner there
(``transient_cpu_min``), still above the 10 of its goal, so the five corners
are about 80 of the 147 minutes. At 147 CPU minutes a 2-core machine needs
about 74 minutes, inside CI's 120. The margin to the 150 budget is small,
and the figure moves with the machine's load (the same transient measured
18.2 to 21.4 minutes while other runs shared the cores). The run of 5bf272c,
after the reset-level hold's switch change, took 143.4 CPU minutes (8540 s
user, 66 s system) and 22.4 minutes, with the transient at 15.0 to 17.6 CPU
minutes a corner.
