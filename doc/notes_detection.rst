Peak detection and comparison
=============================

Design
------

Each ``peak_detector`` holds the most negative excursion of its input over a
window of exactly two tone periods, and then freezes it. The input is
AC-coupled (4 pF of MIM, 1.16 Mohm of rhigh, tau about 5 us) onto the gate of a
PMOS source follower whose gate rests at ``vss``. Both detectors therefore share
an exact bias level, and only the followers' own mismatch reaches the
comparator. The follower (W = 15 um, L = 10 um, well at ``vdd``) discharges a
2 pF hold capacitor through the acquisition switch ``xa1`` and runs in weak
inversion at the peaks.

Outside the window the follower is cut off completely. ``xa1`` opens between
its source and the hold, ``xa3`` opens its drain, and ``xa2`` ties its source to
the hold buffer, a unity-gain 5T OTA that copies the hold. The follower then
carries no current whatever its input does, so the buffer's load does not move
with the input's phase, and the only switches on the hold see the buffer offset
across them. During reset the hold is pulled to a fixed level from a replica
follower through the T switch ``xs1``, ``xs2``, whose middle node sits on the
buffer while the detector is released. The level sits 40 to 60 mV above the
held peak, so every acquisition starts with a short fall.

The logic drives the detectors and the comparator in this order, every line
through a standard-cell buffer:

==========  =====  =====  =====  ==============================================
Phase       rst    acq    clk    Duration
==========  =====  =====  =====  ==============================================
reset       1      0      0      at least 20 us before the first release and
                                 at least 25 us between steps
acquire     0      1      0      exactly 10.0 us (two tone periods)
freeze      0      0      0      0.5 us
strobe      0      0      1      0.5 us
read        0      0      0      ``out`` is read 0.5 to 1.0 us after the rising
                                 edge of ``clk``, and ``rst`` rises there
==========  =====  =====  =====  ==============================================

``rst`` falls and ``acq`` rises at the same clock edge, on a half-clock grid of
0.5 us. ``rstb`` and ``acqb`` are the complements.

``peak_detector`` ports:

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
``in``    input      signal, AC-coupled inside
``hold``  output     held negative peak, to the comparator
``rst``   input      high while the hold is reset
``rstb``  input      complement of ``rst``
``acq``   input      high only while the detector acquires
``acqb``  input      complement of ``acq``
``ib``    input      5 uA sunk by ``bias``
``vdd``   supply
``vss``   supply
========  =========  ==========================================================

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

The comparator is a PMOS preamp (W = 60 um, L = 5 um per side, 240 kohm rppd
loads), a StrongARM latch and a NOR set-reset latch behind one inverter on each
latch node. The preamp is switched off while ``clk`` is low and its tail is held
at ``vss``. The latch is clocked by ``clk`` delayed by an RC of about 200 ns, so
the preamp outputs have settled before it fires. Turning the preamp on lifts
both holds by about 45 mV, which is harmless now that both holds are frozen.

Block currents
--------------

=================  =====================================  ==============
Block              From ``ib`` (5 uA sunk by ``bias``)     Total at tt
=================  =====================================  ==============
``peak_detector``  5 uA diode, 1 uA buffer, 0.1 uA level  6.1 uA
``comparator``     5 uA diode, 5 uA preamp                10 uA
``divider``        none                                   tone only
``cmp_mux``        none                                   none
=================  =====================================  ==============

Results
-------

All figures are schematic, at nominal devices unless named. The offset figures
come from ``signoff sim signoff/leewaytune.toml offset --corner tt --samples
30``, in which sample 23 stopped with 'timestep too small'. The trip error over
the release phase is in the table of Detection sweep (``make detection-sweep``).

=====================================================  =======================
Figure                                                 Value
=====================================================  =======================
Trip error, releases 1.25 to 2.5 us, tt                -0.47 to +0.09 %
Trip error, releases 1.25 to 2.5 us, slow_cold         -0.84 to -0.41 %
Trip error, releases 1.25 to 2.5 us, fast_hot          -3.66 to -1.28 %
Decision after the ``clk`` edge, tt                    126 ns
Decision after the ``clk`` edge, slow_cold             232 ns
Decision after the ``clk`` edge, fast_hot              71 ns
Hold during the strobe (tt, slow_cold, fast_hot)       0.40, 0.45, 0.30 V
Reset level above the held peak (same corners)         51, 57, 42 mV
Comparator threshold shift with the last decision      under 6 uV
Frozen hold leakage at fast_hot, hold at 0.25 V        5 pA (operating point)
Frozen hold drift at fast_hot, 0.4 us after freezing   -62 pA equivalent
``offset`` bench, sigma of 29 mismatch samples         1.49 mV (unmet)
``offset`` bench, mean of the same samples             -0.07 mV
=====================================================  =======================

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
    preamp is now off while ``clk`` is low, and the latch waits 200 ns for it.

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
    5 fF of wiring on each latch node cured. Where the 200 ns RC ramp crossed
    the threshold of a standard-cell buffer (at 76 ns at fast_hot, at about
    140 ns at tt, just before the latch fires), the buffer's inner node, which
    has no capacitor, stopped Newton from converging. The ramp now drives an
    inverter of our own with 10 fF on its output, and a standard-cell inverter
    after it gives the latch its sharp edge.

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
    with the release phase by about 1 % of amplitude at tt. The well is now at
    ``vdd``. Its source junction leaks about 1.7 nA at fast_hot, but only into
    the follower's source while it acquires, since ``xa1`` isolates the hold
    during the freeze.

Preamp wells on the tail
    We tried the preamp wells on the tail to remove the body effect at low
    holds. The gate-to-well capacitance then dragged both holds up with the
    tail at slow_cold, by 0.3 V, and the pair never turned on. The wells stay
    at ``vdd``.

Time step
    At a 20 ns maximum step the trip point of one release moved by 3.6 %
    against a 5 ns run. Every bench now runs at 5 ns, and a 2.5 ns run moved
    the held difference by 0.01 mV.

Open items
----------

- fast_hot reads -1.3 to -3.7 % over the finder's window. The follower's
  source junction, now facing a well at ``vdd``, leaks about 1.7 nA into the
  hold while it acquires, so each hold creeps up after its last peak, and the
  reference, whose last peak comes 1.25 us before the output's, reads low. A
  narrower follower (W = 7.5 um, L = 20 um) halved it in a short run, but its
  holds no longer settled in two periods from a level 0.1 V up. A well on a
  quiet node near the hold, or a hold that is frozen a fixed time after each
  detector's own last peak, are the next things to try.
- Over a whole period the trip point still spans 3.2 % at tt and 4.7 % at
  slow_cold (0.6 % and 0.4 % within the finder's window). The larger the
  hold's fall from the reset level, the wider the spread. A replica a tenth as
  wide, which starts the hold about 80 mV higher, spread it several times
  wider, and a level close to the held peak removed it but halved the hold's
  gain to the input.
- 3 of the 60 sweep runs stopped with 'timestep too small', each naming a node
  of the divider chain (``tonep``, ``xdivider.a2``, ``xdivider.c3``). Two
  stopped at the latch decision (125 ns after ``clk`` at tt, 214 ns at
  slow_cold) and one 155 ns after ``clk`` fell. A 4.9 ns step ran them to the
  end. The stiff element is not yet found, so a whole-circuit run can still
  stop.
- At slow_cold the hold sits at 0.45 V during the strobe, and the preamp's
  tail comes within 40 mV of ``vdd``, so the tail carries about 3.3 uA
  instead of 5 uA. The holds rose about 0.1 V when the follower's well moved
  to ``vdd``.
- The offset sigma rose to 1.49 mV against a budget of 0.9 mV. The reset level
  now sits only 40 to 60 mV above the held peak, so the hold keeps about a
  quarter of its start, and each detector has its own replica and pull-up.
  Both reset levels from one shared replica would make that start common; a
  higher level cuts its weight but widens the spread over the release phase.
- Sample 23 of the offset run stopped 155 ns after ``clk`` fell, where the
  delayed clock resets the latch. The StrongARM's ``common`` node has no DC
  path while the latch is reset, which is the next suspect.
- The preamp gain is about 9 at tt and slow_cold, below the goal of 10.
