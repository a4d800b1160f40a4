Design review
=============

The plan was reviewed before any circuit work. Each fault below was shown by a
worked case, fixed in the plan and is covered by the test or run named
beside it. A second reading of the plan added rows 15 to 17, and a review of
the first whole-circuit build added rows 18 to 31, rows 18 to 26 each shown
by a run and rows 27 to 31 found by reading their fixes. A review of the
corners build added rows 32 to 39, each shown by a run, and row 44 comes
from a review of the master build. The status says
what has been run so far, all on the schematic. A run named here that has not
been made is marked as open, and the matching item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - The replica ran from VCM + 100 mV into VCM, so its NMOS averaged
       50 mV above the slave's. At fast_cold the slave came out 19 to 44 %
       fast and the bank railed at code 0.
     - serious
     - NMOS of every string grouped at its virtual-ground end, and the
       master's virtual ground placed rho x 100 mV / 2 below VCM.
     - ``calibration`` prints the final code at every corner (README): 18
       to 21, each with the trim on the rule's nearest step. Met.
   * - 2
     - The tune range ignored the NMOS beta's temperature slope, so at
       fast_cold the NMOS took 93 mV of swing at 0.03 V overdrive and THD
       was about -40 dB.
     - serious
     - 4-bit coarse poly trim, chosen open-loop, so the NMOS carries
       rho = 0.15.
     - ``thd`` at every corner, printing the R1 overdrive: -69.6 to
       -81.0 dB on the schematic. Met.
   * - 3
     - The search equalises the response at the 400 mVppd tone, but the row
       reads the small-signal corner, 2 to 11 % apart at rho = 0.57.
     - serious
     - rho = 0.15 holds the shift under 0.3 %.
     - ``calibration`` measures the small-signal corner after a tone
       calibration, at every corner.
   * - 4
     - Master loop gain moved 4 to 36 times over the corners and a
       continuous integrator with an RC pole had 14 degrees of margin at
       fast_cold.
     - serious
     - Sample and hold once a clock after the charge transfer, loop gain
       per clock at most 0.85 at fast_cold.
     - ``master`` at every corner: phase margin 96 to 99 degrees, overshoot
       0.8 to 7.1 %, but 69 % at fast_cold with the trim at 8. Open.
   * - 5
     - Weak-inversion followers creep per peak, and a strobe slot fitted to
       one tone phase left the output hold 15 % low with the tone 2.6 us
       late.
     - serious
     - The aux comparator finds the tone phase during lock, and the logic
       places release and strobe after the output peak.
     - ``logic`` over all five phase slots (0 failures). The late-tone
       transistor run is open.
   * - 6
     - A 0.15 um reset switch leaks 1.5 nA at fast_hot, a 0.94 mV
       difference between the two holds.
     - serious
     - Bootstrapped T-switch reset.
     - Hand run of the detector at fast_hot: about 1.4 nA of leakage, so
       open (``detector_droop``).
   * - 7
     - A fixed half-LSB capacitor shifts every trial alike, so the error
       stays one-sided.
     - moderate
     - The half-LSB bit is switched in with ready.
     - ``logic`` checks the bit at ready (0 failures), and the planted
       fault that drops it is caught.
   * - 8
     - Resistor noise is (3Q + 1 + 1/Q) kT/C per side, 70 to 73 uVrms, not
       55.
     - moderate
     - Budget 73 uVrms for resistors and 40 uVrms for op-amps.
     - ``noise`` at every corner: 67.8 to 96.9 uVrms on the schematic.
       Met.
   * - 9
     - vtune read at one instant carries up to 10 mVpp of ripple.
     - moderate
     - vtune averaged over the last 20 clock periods.
     - ``calibration`` averages it (``measure/corner.py``, tested).
   * - 10
     - With the code held after ready, a drift from 27 to 125 degC moved the
       corner -3.5 %.
     - moderate
     - Fixes 1 and 2.
     - Drift run outside CI. Open.
   * - 11
     - With the trim at mid-scale during lock, the master's loop gain reached
       3.6 to 5 per clock at fast_cold.
     - serious
     - Open-loop coarse search, master closed only at the chosen trim.
     - ``master`` at every corner (see row 4). Open at fast_cold.
   * - 12
     - A T-switch whose middle node sits at the reset level leaks as much as
       the single switch.
     - serious
     - The middle node follows the hold voltage while off.
     - Hand run at fast_hot, about 1.4 nA. Open.
   * - 13
     - A successive-approximation coarse search leaves a one-sided residual
       of a whole step, which with drift puts rho at 0.19 and THD near
       -56 dB.
     - serious
     - Coarse decisions rounded to the nearest step, THD budgeted at the
       band's top, ``thd`` choosing the trim by the logic's rule.
     - ``thd`` at every corner (met). ``logic`` checks the nearest step:
       the 2.5 LSB offset is 0.46 of a step, so true trims 0.46 to 0.54 of
       a step above a code round down (32 listed misses in ``make
       logic-figures``). Open.
   * - 14
     - At the band's bottom at slow_hot the master's time constant grows to
       7.7 us.
     - moderate
     - Nearest rounding narrows the band, fine steps settle 25 cycles.
     - ``master`` at slow_hot: 1.7 % overshoot. The settling time at the
       band's bottom is not yet measured. Open.
   * - 15
     - Calibrated hot and cooled to -40 degC, rho reaches about 0.21 from the
       half step, the 2 % mismatch and the poly's temperature slope, and
       THD rises to about -56 dB, while ``thd`` only runs at rho near 0.15.
     - serious
     - Open. The trim step, rho and NMOS are to be sized for the band with
       all three terms added, and ``thd`` is to report the worst of its
       band edges.
     - ``thd`` at the band edges. Open.
   * - 16
     - Master op-amp offset is a resistance error of 1 % per mV across the
       100 mV replica, so a 3 mV offset sets the poly 3 % low and rho near
       0.19, which no row sees.
     - serious
     - Open. Auto-zero the master integrator during reset, or hold its
       offset within the mismatch budget, shown by a master mismatch run.
     - Master mismatch run. Open.
   * - 17
     - Loop gain grows as rho squared, so an ordinary half-step residual
       (rho = 0.165) gives 1.03 per clock at fast_cold and rho = 0.18 gives
       1.22, both past the 0.85 that already uses the 15 % overshoot.
     - serious
     - The tune low-pass went from 100 to 20 kOhm, so the loop is an
       integrator behind a lag well inside a clock, and fast_cold one trim
       low (4.1 times slow_hot's gain) stays damped. A 1 pF integrator was
       tried with it and lost the loop at slow_hot (master notes, Tune
       low-pass against the loop's damping).
     - ``master`` at every corner, at the rule's trim and one trim lower
       (``signoff sim``, schematic): overshoot 2.04 to 5.40 %, one trim
       lower 2.57 to 6.99 % (fast_cold, rho 0.397), against 24.7 % before;
       4.47 and 6.38 % at ff_wcs_cold. Met. Settling at slow_hot is row 36.
   * - 18
     - The strobe disturbs the holds. The preamp's turn-on lifted both holds
       by 47 mV, and the follower whose input stood at a peak pulled its hold
       back, so the trip point moved from -12.4 to +11.5 % of amplitude over
       one tone period of release delay at tt.
     - serious
     - Both detectors freeze at one instant (``pd_acq`` falls), 0.5 us before
       the strobe. Each follower is cut from its hold and its drain opened.
     - Detection sweep over releases 1.75 to 2.25 us (nominal devices,
       ``doc/detection_sweep.rst``): tt -0.19 to -0.31 %, slow_cold -0.81 to
       -1.06 %, fast_hot -0.81 to -1.44 %, against the goal of 0.5 %. Met at
       tt, open at slow_cold and fast_hot; slow_hot and fast_cold not swept.
   * - 19
     - The reset level depended on the input's phase, because the follower
       kept conducting against the reset switch (holds up to 19 mV apart).
     - serious
     - The follower is cut during reset, and both holds are pulled through a
       T switch to one shared level (row 31).
     - Same sweep as row 18. Met at tt, open at the other corners.
   * - 20
     - The tone-phase finder released 1.0 to 2.0 us after the output peak,
       lost the phase when a crossing met a sampling edge, and ignored the
       aux latch delay.
     - serious
     - Both crossings place the falling crossing within half a clock, one
       sample next to a crossing may differ between the periods, the
       release allows for a 0.12 to 0.2 us latch delay and sits on a
       half-clock grid.
     - ``make logic-figures``: 720 phase runs in 1 degree steps with a
       seeded 50 ns zone, no phase lost, every release 1.76 to 2.42 us after
       the peak (window 1.5 to 2.5 us, 550 releases after 2.25 us listed).
       ``make tone-phase-run`` on an earlier tree (``doc/tone_phase_run.rst``):
       0, 18, 36 degrees and 2.6 us late all end at -0.13 % with the same
       code. Met.
   * - 21
     - The coarse search lands 3 to 4 trim steps below the rule (tt 4 against
       8), so THD at the trim the circuit picks is -59.6 dB at tt.
     - serious
     - Eight whole packets against eight clocks of replica current, the
       reset released and the hold frozen on falling edges, and 8 pF on the
       integrator during the coarse search for a quarter of the dynamic
       error. The master-alone bench (``make coarse-decisions``) showed the
       old threshold 3.45 steps low at tt (``doc/notes_master.rst``).
     - Whole circuit with the extracted core (clean-clone CI of 5bf272c,
       tone at 18 degrees): trim against ``trim_rule`` tt 8 / 7.91,
       slow_cold 3 / 3.14, slow_hot 2 / 2.44, fast_cold 15 / 14.95 and
       fast_hot 14 / 13.86, each within 0.6 step. On 863a1a4 fast_hot chose
       15, because leakage from PMOS n-wells into the frozen reset-level
       hold moved its last decisions; that hold's switches are now NMOS
       only (master notes, Coarse search at fast_hot). thd, noise,
       stability and master run at the trim the circuit chooses. Met.
   * - 22
     - The fine search's threshold moved over the corners (near -6.5 % at
       fast_cold, +2 % at slow_hot).
     - serious
     - Rows 18 to 20.
     - ``calibration`` at every corner, extracted core (``signoff sim``):
       tt -0.58 %, slow_cold -0.07 %, slow_hot -0.07 %, fast_cold +0.01 %,
       fast_hot -1.32 %. Met.
   * - 23
     - Time-step failures at comparator decisions stopped the whole circuit
       and two offset samples.
     - serious
     - Gear integration with a 1 TOhm shunt on every node in the whole-circuit
       deck, damping capacitors on the latch nodes, a reset switch on the
       latch's common node, wire loads on the master's sample line, and 1 pF
       on the bias pin in the whole-circuit deck.
     - All 30 offset samples at tt run to their end, and sample 1 gives
       0.695 mV at the bench's 5 ns step and at 2.5 ns, with every bisection
       decision the same. Every calibration corner runs to its end since
       row 32's fix. One offset sample at fast_hot stopped at the latch
       decision with the former comparator, and that run is not repeated.
       Open.
   * - 24
     - The slave's fitted Q is 0.736 to 0.743, and a right-half-plane zero
       near 5 MHz shortens the stopband.
     - moderate
     - RQ is 4.79 units instead of 5, which takes out the op-amps' 3.6 to
       4.4 % Q lift. The zero is the integrating capacitor feeding forward
       round the output stage, so that stage runs at 45 uA instead of 30 uA
       (about 580 uS). A series resistor on the capacitor was tried and made
       the stopband worse (row 29).
     - AC fit after the thd deck's tune search (hand runs, schematic): Q
       0.7061 to 0.7124 and f0 198.6 to 200.3 kHz over the five corners, and
       the stopband 0.9 to 2.6 dB above an ideal second order at 5 MHz
       (was 1.9 to 5.0 dB). ``calibration`` prints ``q_fit`` and
       ``f0_fit_khz``. The whole circuit at the five corners (extracted core)
       gives Q 0.7071 to 0.7127 and f0 197.1 to 200.0 kHz. Met.
   * - 25
     - A decision that cleared a bit left the bank at that code until the
       next step, up to 4 us, kicking the master by up to -10 %.
     - moderate
     - The next trial bit is set with each decision.
     - ``make logic-figures`` checks the bank code between fine steps. Met.
   * - 26
     - A failed ``meas`` keeps its old value, and the vtune bisections of
       ``thd`` and ``noise`` read it unchecked.
     - moderate
     - Every meas of the tune search and of the loop-gain readings in
       ``thd``, ``noise`` and ``stability`` starts from a value it can't
       return and is checked, and the search checks that it ended at
       200 kHz. A failure quits ngspice with an error.
     - The fast_hot ``thd`` deck with its search range cut to 0.4 to 0.45 V
       (hand run) stopped with "the tune search ended away from 200 kHz"
       and exit code 1. Met.
   * - 27
     - The aux latch delay stays inside the coarse window, adding +1.85 % or
       losing 4.4 % depending on the edges.
     - serious
     - The master's hold freezes on the falling edge of the eighth cycle and
       the aux comparator reads it against a second hold of the integrator's
       reset level, so the preamp's kick is common to both.
     - Row 21's runs. Met where the corner runs to its end.
   * - 28
     - The comparator's PMOS preamp loses its gain at low hold levels at
       the hot corners.
     - serious
     - Preamp loads of 200 kOhm. The followers' wells moved from vdd to the
       shared level, which cut their junction leakage but lowered the holds.
     - ``make detection-gains`` (nominal devices): preamp gain at the strobe's
       hold level 9.5 at tt, 11.0 at slow_cold, 7.7 at slow_hot, 10.4 at
       fast_cold and 4.4 at fast_hot (hold 148 mV). Open at the hot corners.
   * - 29
     - A series resistor of about 2.6 kOhm on the integrating capacitors
       would cost OA2 about 9 degrees at fast_hot.
     - serious
     - No series resistor. At tt, 0.8, 1.5 and 2.5 kOhm moved the stopband
       at 10 MHz from 7.1 dB above an ideal second order to 8.6, 11.3 and
       15.4 dB, and took OA2 at fast_hot from 59.0 to 56.7, 54.8 and 52.3
       degrees. The larger output stage of row 24 moves the zero instead.
     - ``stability`` at every corner with the row 24 fix (``signoff sim``,
       schematic): OA2 70.9 degrees at fast_hot, 78.8 to 90.5 elsewhere.
       Met.
   * - 30
     - The last fine decision could collide with done.
     - moderate
     - Done moved to cycle 282, ready at 283.5 us.
     - ``make logic-figures`` checks that the LSB decision is taken before
       ready in every release slot. Met.
   * - 31
     - Each detector has its own reset level, about 5 mV sigma apart.
     - moderate
     - Both reset levels and both followers' wells come from one buffer in
       ``bias``.
     - Offset mismatch run at fast_hot (``make offset-fast-hot``): stopped
       after 11 of 30 samples, sigma about 5.1 mV over 8 of them. The shared
       level is in place; the run that covers it is open.
   * - 32
     - Slow RC ramps drove standard-cell inputs, in the non-overlap delay
       legs (28 kOhm, 0.25 pF) and in both comparators' latch-clock delay
       (rhigh, 0.5 pF). Newton lost the cell's inner node, and slow_cold stopped
       7.2 ns after a falling clock edge at 27.0 us.
     - serious
     - Each non-overlap leg's RC drives two inverters of our own, each
       with a capacitor on its output, before any standard cell, and each
       comparator's latch takes its own clock (``latch``, ``alatch``) from
       the logic half a clock after its preamp enable, so no RC edge reaches
       a standard cell. A chain of six kit delay cells was tried first and
       stopped the master bench at fast_cold and slow_hot.
     - Calibration at every corner runs to its end, and at slow_cold also
       with the tone at 0 and 36 degrees (-0.34 and -0.37 %, code 20, trim
       3). ``signoff sim``, extracted core. Met.
   * - 33
     - The offset budget was worked at the holds, but an offset at the
       comparator's inputs counts 2.79 times at the output amplitude, and the
       latch fired on an unsettled preamp. The latch's input pair gave
       1.53 mV of the 2.23 mV.
     - serious
     - The latch fires half a clock after the preamp, on a 24 um / 1 um input
       pair with 8 um / 1 um and 4 um / 0.5 um cross-coupled pairs.
       Larger followers and larger or smaller holds were tried and not taken
       (Peak detection and comparison, Split of the offset).
     - ``offset`` over 30 seeds: 1.13 mV, mean -0.21 mV in the CI run of
       863a1a4 (was 1.76 mV), with a split into 0.95 mV from the detectors
       and 0.67 mV from the comparator at the amplitude. At fast_hot
       (``make offset-fast-hot``) 2.04 mV, mean -1.38 mV. Open.
   * - 34
     - The replica's NMOS (8 um / 28 um) and RQ's (8 um / 4.79 um) do not
       scale with the slave's 8 um / 7 um strings, so the string ratio falls
       from 1.0162 at -40 degC to 1.0041 at 125 degC.
     - serious
     - Every triode device is the slave's unit, now 12 um / 7 um for tune
       headroom. The replica has four in series, RQ two in parallel in
       series with five in parallel. The replica's group sits at the vtop
       end, where its gate current goes into the buffer and not into vg, and
       the ladder is turned so that the group is centred on vcm.
     - ``make tracking`` (code 16, trim 8, tt, commit 863a1a4): string
       ratio 0.99969, 0.99910 and 0.99897 at -40, 27 and 125 degC, a spread
       of 0.072 %. Met.
   * - 35
     - The switched-capacitor resistor takes 2.5 % too little charge hot.
       The reference buffers still ring at the end of p2, and about 1.8 % is
       not located.
     - serious
     - The missing charge was the replica's gate current (row 34), and the
       integrator's dynamic error added a surplus that grew with code and
       temperature. The reference buffers are a Miller op-amp of their own
       (60 to 78 degrees with the bank on them), and a high-pass from the
       integrator's output lowers its reference during the ramp.
     - ``make sc-accuracy`` (commit 863a1a4): -0.05 to +0.27 % at 14 of the
       15 corner and code points, +0.310 % at tt, code 27. Open by 0.01 %
       (sc_accuracy in ``signoff/pending``).
   * - 36
     - The fine search decides on an unsettled tune, and at slow_hot the
       tune runs out of range above code 24, so slow_hot's +2.07 % is a wrong
       decision that lands inside the limit.
     - serious
     - Wider triode devices and tune-buffer loads give headroom up to code
       30 at slow_hot. The fine steps are 45 cycles, and ``settle_mv``
       (vtune's one-clock average over the last 5 us before each fine
       decision) is printed.
     - Held codes 4, 16 and 27 (calibration bench, extracted core): 0.66
       and 0.60 % per code at slow_hot, 0.71 and 0.61 % at fast_cold. Met.
       ``settle_mv`` (clean-clone CI of 5bf272c) is 0.13 to 0.33 mV at four
       corners and 1.47 mV at slow_hot, which now chooses trim 2 (3.73 mV
       at trim 3 on 28c8b92, where the loop's time constant is about
       18 us). Open (settle_slow_hot), four attempts in the master
       notes; the loop's gain is 4.1 times higher at fast_cold one trim low
       than at slow_hot, and a 1 pF integrator lost the loop at slow_hot.
   * - 37
     - The whole-circuit transient takes 28 to 33 CPU minutes a corner and
       ``.ci/run`` 321 CPU minutes, too long for a 2-core machine.
     - serious
     - trtol 7 with the XSPICE devices, KLU and a 5 ns maximum step, chosen
       on a master-alone bench of the calibration's sequence against a 2 ns
       reference. KLU for every AC sweep on the extracted core, and the
       offset bench's coupling started settled (35.87 us runs instead of
       55.87 us).
     - Decision inputs within 0.26 mV (coarse) and 0.47 mV (fine) of the
       reference, against 0.2 mV. ``transient_cpu_min`` 14.8 to 18.2
       against 10 (clean-clone CI of 28c8b92). The noise bench's search on
       KLU, three-point tune searches, 95 us master steps and a bisection
       whose later runs start from the first run's coupling (simulation
       speed notes) took the clean-clone ``.ci/run`` of 28c8b92 to 147.0
       CPU minutes and that of 5bf272c to 143.4 (8540 s user, 66 s system)
       and 22.4 minutes on 8 cores, from 224.8 on 863a1a4 and 388 before.
       CI's budget met; transient_cpu open (15.0 to 17.6 minutes a
       corner).
   * - 38
     - The stopband has a floor of -70 to -74 dB at 20 MHz against -80 dB
       for an ideal second order.
     - moderate
     - The calibration bench sweeps to 50 MHz and prints the gain at 1, 10,
       20 and 50 MHz. The floor comes from the layout. In hand runs of the
       tt response deck on commit 86338b0 the extracted core read -72.3 dB
       at 20 MHz and -75.2 dB at 50 MHz, with only its capacitors to ground
       -74.5 and -91.1 dB, and without the couplings between the first
       integrator's outputs and the second's (o1n to o2n 51 fF, o1p to o2p
       46 fF) -74.3 and -79.5 dB. Shielding those wires is not done.
     - Calibrated slave (commit 4a46888, extracted core): -74.5 to -76.5 dB
       at 20 MHz and -79.2 to -81.9 dB at 50 MHz over the five corners.
       Recorded; the floor is stated, not lowered.
   * - 39
     - Calibrated at 125 degC and held at -40 degC the part reads +4.82 %.
     - serious
     - Rows 34 to 36.
     - ``make drift-run`` at tt, ss and ff, both ways (commit 863a1a4,
       extracted core): -2.13 to +0.93 %, every case within ±4 % (ss held
       at -40 degC by hand, see the drift notes). Met.
   * - 44
     - A calibration tone left running after ready reaches the output.
     - moderate
     - The README's pin table says to stop the tone once ready is high, with
       both pins at VDD/4.
     - README pin table. No run of the feed-through is made.
