Peak detection and comparison
=============================

Design
------

Each ``peak_detector`` holds the most negative excursion of its input over a
window of exactly two tone periods, and then freezes it. The input is
AC-coupled (4 pF of MIM, 1.16 Mohm of rhigh, tau about 5 us) onto the gate of a
PMOS source follower whose gate rests at ``vss``. Both detectors therefore share
an exact bias level, and only the followers' own mismatch reaches the
comparator. The follower (W = 15 um, L = 10 um) discharges a 2 pF hold
capacitor through the acquisition switch ``xa1`` and runs in weak inversion at
the peaks. Its well sits on the shared reset level, a static node a little
above the hold, so its source junction sees almost no reverse bias.

Outside the window the follower is cut off completely. ``xa1`` opens between
its source and the hold, ``xa3`` opens its drain, and ``xa2`` ties its source to
the hold buffer, a unity-gain 5T OTA that copies the hold. The follower then
carries no current whatever its input does, so the buffer's load does not move
with the input's phase, and the only switches on the hold see the buffer offset
across them. During reset the hold is pulled to the shared level through the
T switch ``xs1``, ``xs2``, whose middle node sits on the buffer while the
detector is released.

The level comes from one ``detector_level`` cell inside ``bias``, so both
detectors start from exactly the same voltage and their followers share one
well potential. A replica follower (W = 60 um, L = 10 um, gate at ``vss``, well
on its source) carries 10 nA, and a 5T OTA with a 5 uA tail and 2 pF on its
output copies it onto the ``level`` line. The level sits 56 to 93 mV above the
held peak over the corners, so every acquisition starts with a short fall.

The logic drives the detectors and the comparator in this order, every line
through a standard-cell buffer:

==========  =====  =====  =====  =====  =========================================
Phase       rst    acq    pre    lat    Duration
==========  =====  =====  =====  =====  =========================================
reset       1      0      0      0      at least 20 us before the first release
                                        and at least 25 us between steps
acquire     0      1      0      0      exactly 10.0 us (two tone periods)
freeze      0      0      0      0      0.5 us
preamp      0      0      1      0      0.5 us
latch       0      0      1      1      0.5 us
read        0      0      0      0      ``out`` is read as ``pre`` and ``lat``
                                        fall, and ``rst`` rises there
==========  =====  =====  =====  =====  =========================================

``rst`` falls and ``acq`` rises at the same clock edge, on a half-clock grid of
0.5 us. ``rstb`` and ``acqb`` are the complements.

``peak_detector`` ports:

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
``in``     input      signal, AC-coupled inside
``hold``   output     held negative peak, to the comparator
``rst``    input      high while the hold is reset
``rstb``   input      complement of ``rst``
``acq``    input      high only while the detector acquires
``acqb``   input      complement of ``acq``
``level``  input      shared reset level and follower well, from ``bias``
``ib``     input      5 uA sunk by ``bias``
``vdd``    supply
``vss``    supply
=========  =========  ==========================================================

Because the detectors hold negative peaks, the top level connects them as
follows, which keeps the timing of a positive-peak scheme:

==========================  ===================================================
Instance pin                Net
==========================  ===================================================
divider ``p``, ``n``        ``tonen``, ``tonep`` (tap in phase with ``tonen``)
divider ``out``             ``outn`` (its minimum is the maximum of ``outp``)
PD_REF ``in``               divider ``tap``
PD_OUT ``in``               divider ``out_matched``
comparator ``inp``          PD_REF ``hold``
comparator ``inn``          PD_OUT ``hold``
==========================  ===================================================

``out`` is then high when the output amplitude exceeds 0.7071 of the tone,
that is when the corner is too high.

The divider is 41 equal rppd units of 2 kohm, 6 from ``p`` to the tap and 35
from ``n``, which gives 29/41 = 0.7073 of the differential half-amplitude. The
tap drives its detector through about 10 kohm, and the detector's coupling
resistor draws a real current, so the divider also places five of the same
units between ``outn`` and the output detector. Both detectors then lose the
same fraction of their input at every corner.

The comparator is a PMOS preamp (W = 60 um, L = 5 um per side, 200 kohm rppd
loads), a StrongARM latch and a NOR set-reset latch behind one inverter on each
latch node. The preamp is switched off while ``pre`` is low and its tail is held
at ``vss``. The latch has its own clock ``lat`` from the logic, half a clock
after ``pre``, so the preamp outputs have settled for 0.5 us when it fires, and
no slow edge reaches a standard cell. The latch input pair is 24 um / 1 um and
its cross-coupled pairs 8 um / 1 um (NMOS) and 4 um / 0.5 um (PMOS). Every latch
node, the common source node included, is tied to ``vdd`` during reset. Turning the
preamp on lifts both holds by about 45 mV, which is harmless because both holds
are frozen. The aux comparator is the same cell.

Block currents
--------------

==================  ======================================  ==============
Block               From ``ib`` (5 uA sunk by ``bias``)     Total at tt
==================  ======================================  ==============
``peak_detector``   5 uA diode, 1 uA buffer                 6 uA
``detector_level``  5 uA diode, 5 uA buffer, 10 nA level    10 uA
``comparator``      5 uA diode, 5 uA preamp                 10 uA
``divider``         none                                    tone only
``cmp_mux``         none                                    none
==================  ======================================  ==============

Results
-------

All figures are schematic. The offset at tt comes from ``signoff sim
signoff/leewaytune.toml offset --corner tt --samples 30`` with the present
cells, and the offset at fast_hot from ``make offset-fast-hot`` (the same
bench, 30 samples, commit 86338b0). All 60 samples ran to their end. The
gains come from ``make detection-gains`` and the trip error from
``benches/detection_sweep.py`` (Detection sweep), both at nominal devices
with the present comparator (commit 86338b0).

=====================================================  =======================
Figure                                                 Value
=====================================================  =======================
``offset`` bench, sigma of 30 mismatch samples, tt     1.13 mV (unmet)
``offset`` bench, mean of the same samples             -0.19 mV
``offset`` bench, sigma of 30 samples, fast_hot        2.04 mV (unmet)
``offset`` bench, mean of the same samples, fast_hot   -1.38 mV
``offset`` bench, widest sample, fast_hot              -4.75 mV (sample 13)
=====================================================  =======================

At fast_hot the hold gain is 0.27 and the preamp gain 4.4, so the
comparator's offset counts about twice as much at the amplitude as at tt,
and the -1.38 mV mean follows the detection sweep's -0.8 to -1.7 % there. With
the former comparator the same bench gave a sigma of about 5.1 mV over its
first eight samples, two samples beyond the search's ±8 mV and one stopped
on the time step.

The gains at each corner follow (``make detection-gains``). The hold gain is
the change of the output detector's frozen hold over the change of the output
amplitude, for 1 % of amplitude at the trip point. The level is the reset
level above that hold just before the strobe. The preamp gain is taken at DC
with both inputs at the hold level during the strobe (averaged 130 to 150 ns
after the preamp is enabled), with the tail and drain voltages there.

==========  =========  ===========  ===========  ===========  ======  ======
Corner      Hold gain  Level above  Hold during  Preamp gain  Tail    Drains
                       hold (mV)    strobe (mV)               (mV)    (mV)
==========  =========  ===========  ===========  ===========  ======  ======
tt          0.44       79           287          9.5          885     575
slow_cold   0.54       90           374          11.0         990     518
slow_hot    0.30       56           227          7.7          809     614
fast_cold   0.52       93           297          10.4         892     555
fast_hot    0.27       61           148          4.4          708     571
==========  =========  ===========  ===========  ===========  ======  ======

With the present cells the whole circuit calibrates at every corner
(``signoff sim signoff/leewaytune.toml calibration --corner NAME``, extracted
slave core, nominal devices, bench tone at 18 degrees):

==========  ===========================  =============  ==========  ==========
Corner      Corner after calibration     Code, trim     Ready       Supply
==========  ===========================  =============  ==========  ==========
tt          -0.58 % (198.85 kHz)         19, 8          283.5 us    412.9 uA
slow_cold   -0.07 % (199.87 kHz)         21, 3          283.5 us    376.2 uA
slow_hot    -0.07 % (199.86 kHz)         19, 2          283.5 us    388.2 uA
fast_cold   +0.01 % (200.01 kHz)         21, 15         283.5 us    448.4 uA
fast_hot    -1.32 % (197.36 kHz)         18, 14         283.5 us    444.4 uA
==========  ===========================  =============  ==========  ==========

The ``offset`` bench's own step was checked on sample 1, rerun with the 5 ns
step and tolerance halved to 2.5 ns. It read 0.695 mV both times, with every
bisection decision the same. With the former comparator the same check moved
it from 2.897 to 2.912 mV.

Design notes
------------

NMOS follower to ``vdd``
    The first plan used NMOS followers with the gate biased at ``vdd``.
    The lv NMOS at L = 5 um needs almost no gate voltage at nanoamperes, so the
    hold sat within 50 mV of ``vdd`` at fast_hot. We turned the detector round
    to PMOS followers with the gate biased at ``vss``, which also halves the
    threshold mismatch per area.

Reset to a rail
    Resetting the hold to ``vdd`` put the follower in strong inversion. At
    release the hold fell 1 V and its gate-source capacitance kicked the gate
    0.5 V negative, which took 10 us to recover. The hold is now reset to a
    replica level a little above its settled value.

Tracking reset level
    A small pull-up current during reset made the reset level follow the gate,
    so the two detectors started from levels 30 mV apart and their holds fell
    by different steps. A fixed level from a replica follower gives both
    detectors the same step.

Coupling through the preamp tail
    With the preamp running during acquisition, the hold that fell first
    pulled the other down through the pair's shared tail and gate capacitance.
    With the output lagging 90 degrees this shifted the holds by 7 mV. The
    preamp is now off until half a clock after the freeze, and the latch
    waits another half clock for it.

Strobe read live holds
    The comparator read the holds 148 ns after its clock, while both followers
    still conducted. The preamp's turn-on lifted both holds by 47 mV, and the
    follower whose input was near a peak pulled its hold back while the other
    could not, so the trip point moved from -12.4 % to +11.5 % of amplitude
    over one tone period of release delay at tt. The acquisition now ends at
    ``acq`` falling, 0.5 us before the strobe, and the turn-on kick is common
    to two isolated holds.

Reset level depended on the input's phase
    The follower kept conducting against the reset switch, so the two holds
    left reset up to 19 mV apart. The follower is now cut during reset, drain
    open and source on the buffer, and the hold is pulled to the level through
    a T switch.

Time step too small in the comparator
    The transient stopped with 'timestep too small' in two places. At the
    ``clk`` edge, ``op`` and ``om`` had only the models' own charge and rang
    from one step to the next around ``vdd`` until the step collapsed, which
    5 fF of wiring on each latch node cured. Where the 200 ns RC ramp of the
    latch clock crossed the threshold of a standard-cell buffer, the buffer's
    inner node stopped Newton from converging. An inverter of our own with
    10 fF on its output only moved the trap to the next standard cell. The
    latch clock now comes from the logic, so the RC is gone.

Comparator hysteresis
    The NAND set-reset latch loaded ``op`` and ``om`` by an amount that
    depended on its state, so the threshold moved by 0.45 mV towards the last
    decision (comparator alone, direct drive, tt). The latch nodes now drive
    one inverter each, whose load does not depend on the stored decision, and
    the threshold moved by less than 6 uV.

Divider tap loaded by its detector
    The 10 kohm tap lost 0.5 % of its amplitude into the detector's coupling
    resistor, while the output path lost almost nothing, which read as about
    -0.8 % of trip error at every release. The matched resistance above removed
    it.

Gate tunnelling into the hold
    A switch from the hold to the buffer input with its gate at ``vdd``
    tunnelled 0.45 nA into the hold at fast_hot, and the 1 um x 0.5 um
    acquisition switch about 0.9 nA while acquiring. At fast_hot the holds rose
    between peaks, and the reference, whose last peak comes 1.25 us before the
    output's, gained 1.5 mV, a trip error of -6 %. The buffer now reads the
    hold directly, the level reaches it through a T switch whose gates are low
    while released, and ``xa1`` is 0.15 um x 0.5 um. A 0.13 um long ``xa1``
    leaked 0.7 nA during the freeze instead, so L stays at 0.5 um.

Well on the hold buffer
    With the follower's well on the hold buffer, each fall of the hold coupled
    into the gate through the gate-to-well capacitance and the trip point moved
    with the release phase by about 1 % of amplitude at tt. The well then
    went to ``vdd``, and later to the static shared level (below).

Preamp wells on the tail
    We tried the preamp wells on the tail to remove the body effect at low
    holds. The gate-to-well capacitance then dragged both holds up with the
    tail at slow_cold, by 0.3 V, and the pair never turned on. The wells stay
    at ``vdd``.

Time step
    At a 20 ns maximum step the trip point of one release moved by 3.6 %
    against a 5 ns run. Every bench now runs at 5 ns, and a 2.5 ns run moved
    the held difference by 0.01 mV.

Source junction leakage at fast_hot
    With the follower's well at ``vdd`` its source junction leaked 1.7 nA
    into the hold while acquiring at fast_hot (operating point of the
    follower alone, source at 0.25 V). Each hold crept up after its last peak, and the reference, whose
    last peak comes 1.25 us before the output's, read 1.3 to 3.7 % low. The
    leakage falls with the reverse bias, to 0.13 nA with the well 50 mV above
    the source, so the wells now sit on the shared level. A well on the hold
    buffer had moved the trip point with the release phase, and the shared
    level is static. The level ripples by about 1 mV at the tone frequency
    from the gates' coupling to the wells.

Separate reset levels
    Each detector had its own replica and pull-up for its reset level, several
    millivolts apart, and a hold keeps part of its start. One replica and one
    buffer in ``detector_level`` now drive both.

Preamp loads with current sinks
    To keep the preamp pair saturated at low holds we tried 400 kohm loads in
    parallel with 1.5 uA NMOS sinks and a StrongARM with PMOS inputs, which
    put the drains near 0.3 V. The DC gain was flat from 0.1 to 0.4 V (14.9 at
    tt, 10.0 at fast_hot), but with rppd loads the outputs settled in 85 ns
    and the latch fired on a third of their swing. The comparator alone
    (tt, DC inputs at 0.28 V, seeds 1 to 6) then showed an offset of 1.0 to
    1.8 mV against 0.05 to 0.41 mV for the present cell, and the ``offset``
    bench gave 6.0 and -2.4 mV for its first two seeds. With rhigh loads the
    comparator alone still read 1.0 to 1.8 mV (``offset`` bench 8.0 and
    -5.8 mV), and 0.1 to 0.7 mV with a latch delay three times longer, which
    would also delay the aux decisions. The cell was put back to its
    resistive loads.

Preamp drains at the hot corners
    With the wells on the level the holds sit lower, 0.15 V during the strobe
    at fast_hot and 0.23 V at slow_hot. With 240 kohm loads the drains sat at
    0.68 to 0.74 V there, within 56 mV of the tail at fast_hot, and the
    preamp gain at the hold level fell to 0.65 at fast_hot and 1.8 at
    slow_hot (``make detection-gains`` with 240 kohm). 200 kohm brings it
    back to 4.4 and 7.7, at the cost of about a sixth of the gain at the cold
    corners.

Latch common node
    The StrongARM's ``common`` node had no DC path while the latch was reset.
    Sample 23 of the offset run stopped with 'timestep too small' 155 ns
    after ``clk`` fell, where the delayed clock resets the latch. The common
    node now has its own reset switch to ``vdd``, like the other latch nodes.
    With this and the shared level, all 30 samples at tt ran to their end and
    sample 23 read 1.24 mV. The two changes were not run apart, and one
    sample at fast_hot still stopped at the latch decision (Open items).

Offset attempts
---------------

Each attempt is the ``offset`` bench at tt over the 30 fixed seeds, schematic.

==========================================================  =================
Build                                                       Sigma, mean
==========================================================  =================
First detectors, live holds at the strobe                   1.59 mV
Frozen holds, one replica per detector, 29 of 30 samples    1.49 mV, -0.07 mV
Shared reset level, wells on the level, latch common node   1.72 mV, +0.30 mV
reset, 240 kohm preamp loads, all 30 samples
200 kohm preamp loads                                       1.76 mV, +0.35 mV
Latch clocked by the logic half a clock after the preamp,   1.13 mV, -0.19 mV
24 um / 1 um latch inputs, 8 um / 1 um and 4 um / 0.5 um
cross-coupled pairs (present cells)
==========================================================  =================

The present figure comes from ``signoff sim signoff/leewaytune.toml offset
--corner tt --samples 30``, and all 30 samples ran to their end. Two trials on
top of the present cells were not taken (Split of the offset). The sink-loaded
preamp with a PMOS latch was stopped after its first two samples (6.0 and
-2.4 mV, then 8.0 and -5.8 mV with rhigh loads), see Preamp loads with current
sinks.

Split of the offset
-------------------

To see which side is left, every sample of the present run was rerun once at
the nominal amplitude and the held difference read just before ``pre`` rises.
That difference has a sigma of 0.30 mV over the 30 seeds, and a straight-line
fit of each sample's offset against it has a slope of -3.15 mV per mV
(correlation -0.82). So the detectors contribute about 0.95 mV at the output
amplitude and the comparator the remaining 0.67 mV. The kit gives the lv PMOS
2.2 mV um of threshold sigma and 3.3 % um of current factor, so each 150 um2
follower alone has about 0.2 mV, and the pair difference explains the whole
0.30 mV.

The comparator alone, with both inputs on 2 pF holds charged to 0.29 V and
frozen 0.5 us before ``pre`` (seeds 1 to 10, tt), read 0.54 mV sigma with the
former cell and 0.27 mV with the present one. In its worst seed the latch's
turn-on pulled the preamp outputs 2.3 mV apart just as it fired. 1 pF on each
preamp output gave 0.20 mV there, but it also slows the preamp to about
260 ns, which moves the aux comparator's sampling instant and needs the finder
re-checked, so it was not taken.

Larger followers cut the held difference but also the hold's gain to the
amplitude (nominal tt runs at two amplitudes 1 % apart, held value just before
``pre``):

=============================================  ==========  ===============
Detector                                       Hold gain   Hold (mV)
=============================================  ==========  ===============
15 um / 10 um follower, 4 pF coupling (now)    0.447       234
15 um / 10 um, 8 pF coupling                   0.468       234
30 um / 20 um, 8 pF coupling                   0.328       252
30 um / 20 um, 16 pF coupling                  0.359       251
60 um / 10 um, 8 pF coupling                   0.288       278
15 um / 10 um, 4 pF coupling, 1 pF hold        0.469       222
15 um / 10 um, 4 pF coupling, 4 pF hold        0.408       249
=============================================  ==========  ===============

The 30 um / 20 um follower with 8 pF coupling halves the followers' term, but
the lower gain lifts every other term by a third. Its ``offset`` run was stopped
after 12 samples at a sigma of 1.20 mV and a mean of +1.70 mV, so it was not
taken. A smaller hold raises the gain but lets the preamp's turn-on shrink the
held difference further, and a larger one does the reverse, so the product
stays between 0.32 and 0.37 over 1 to 4 pF.

Open items
----------

- The offset sigma is 1.13 mV against 0.9 mV (design 0.75 mV), with the
  detectors now the larger part (Split of the offset). The paragraph below
  was written for the former comparator, whose latch dominated then. The hold's
  gain to the output amplitude is only 0.44 at tt (0.27 to 0.54 over the
  corners), so every millivolt between the holds counts as more than two
  millivolts of amplitude. A weak-inversion follower that has acquired two
  periods from a start 56 to 93 mV above its peak does not settle, and a
  replica current five times higher, which starts the hold about 40 mV
  higher, changed the gain by less than 0.02 at tt. Raising this gain
  is the main lever on the offset. The comparator is the other. In sample 1
  (2.90 mV), rerun once at the nominal amplitude, the holds differed by only
  -0.03 mV before the strobe and by +0.02 mV after the preamp's kick, so the
  2.9 mV is the comparator's, about 1.2 mV at its inputs. The preamp output
  itself was 1.9 mV off (0.2 mV at the inputs), and the rest is the latch,
  whose cross-coupled devices at L = 0.13 um have 6 to 8 mV sigma(dVt) each.
  Longer cross-coupled devices and a higher preamp gain are the next step.
- Row 28 is not met. The preamp keeps resistive loads, and its gain at the
  strobe's hold level (Results) is below 10 at the hot corners, 4.4 at
  fast_hot. The sink-loaded variant reached the gain at every corner but
  raised the offset, so the next try is a load that keeps the drains near
  0.3 V without adding a current source per side, with a latch fast enough
  for the aux timing.
- Over the finder's releases fast_hot reads -0.81 to -1.69 % and slow_cold
  -0.81 to -1.19 % (Detection sweep), against ±0.5 %. The leakage into the
  hold while acquiring fell from 1.7 nA to about 0.1 nA, which is still above
  the 20 pA of the plan, and the frozen hold sits below 0.1 V at fast_hot,
  where the follower's drain-source voltage (the hold itself) is below four
  thermal voltages, so its gain to the input falls to 0.27.
- The shared level ripples by about 1 mV peak to peak at the tone frequency
  through the followers' gate-to-well capacitance. Both followers see the
  same ripple, but at the times of different peaks.
- At fast_hot the offset is 2.04 mV with a mean of -1.38 mV (Results). The
  hold gain of 0.27 and the preamp gain of 4.4 there let the comparator's
  offset through at about twice its weight at tt.
- Only the releases the finder chooses (1.5 to 2.25 us) were swept at the
  corners, now at all five. The whole tone period is not swept with these
  cells. None of the 20 sweep runs and none of the 60 offset samples stopped
  on the time step.
- While ``calon`` is low the level buffer has no current and the ``level``
  line, which carries both followers' wells, floats with the detectors off.
