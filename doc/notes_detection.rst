Peak detection and comparison
=============================

Design
------

Each ``peak_detector`` holds the most negative excursion of its input. The
input is AC-coupled (4 pF of MIM, 1.16 Mohm of rhigh, tau about 5 us) onto the
gate of a PMOS source follower whose gate rests at ``vss``. Both detectors
therefore share an exact bias level, and only the followers' own mismatch
reaches the comparator. The follower (W = 15 um, L = 10 um) discharges a 2 pF
hold capacitor and runs in weak inversion at the peaks, so the hold creeps by
about UT ln(k/(k-1)) per peak and both detectors must see the same number of
peaks. Its well is driven by a unity-gain buffer of the hold node. The same
buffer drives the middle of the reset switch while the detector is released,
and during reset it copies a fixed level from a replica of the follower, which
sits about 0.12 V above the settled hold.

Because the detectors hold negative peaks, the top level connects them as
follows, which keeps the timing of a positive-peak scheme:

====================  ==============================================
Instance pin          Net
====================  ==============================================
PD_OUT ``in``         ``outn`` (its minimum is the maximum of ``outp``)
divider ``p``, ``n``  ``tonen``, ``tonep`` (tap in phase with ``tonen``)
PD_REF ``in``         divider ``tap``
comparator ``inp``    PD_REF ``hold``
comparator ``inn``    PD_OUT ``hold``
====================  ==============================================

``out`` is then high when the output amplitude exceeds 0.7071 of the tone,
that is when the corner is too high.

The comparator is a PMOS preamp (W = 60 um, L = 5 um per side, 240 kohm rppd
loads, gain about 13), a StrongARM latch and a NAND set-reset latch. The
preamp is switched off while ``clk`` is low and its tail is held at ``vss``.
The latch is clocked by ``clk`` delayed by an RC of about 200 ns, so the
preamp outputs have settled before it fires.

The divider is 41 equal rppd units of 2 kohm, 6 from ``p`` to the tap and 35
from ``n``, which gives 29/41 = 0.7073 of the differential half-amplitude.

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

All figures are schematic, at tt unless named.

=================================================  ===================
Figure                                             Value
=================================================  ===================
``offset`` bench, sigma of 6 mismatch samples       0.68 mV
``offset`` bench, mean of the same samples          +0.49 mV
``detect_step``, output 3 mV above the reference    decision high
``detect_step``, output 3 mV below the reference    decision low
Hold difference per mV of input difference         0.54 mV
Decision after the ``clk`` edge                    148 ns
Supply current of two detectors and comparator     22.7 uA
Hold leakage at fast_hot, hold at 0.09 V           1.4 nA (unmet)
=================================================  ===================

Before the follower's well was moved to the buffer, the nominal offset was
-1.4 mV. It is systematic and comes from the 90 degree lag of the output path,
through the follower's gate-source coupling while the hold settles after
release. The nominal figure of the final circuit has not been run; the mean of
the six samples above is +0.49 mV.

Timing of the release
---------------------

The window must start where neither input is near a peak. With the release
0.5 us after the output peak, the output detector still took the tail of that
peak and read 5 mV (hold) larger than the reference. The benches release
1.875 us after the output peak, midway between it and the next reference peak,
and strobe 10 us later. A window that starts 1.5 to 2.25 us after the output
peak keeps every partial peak below 1 % of a whole one. The sequencer should
therefore release at the second clock edge after the output peak, and not at
the first.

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
    by different steps. A fixed level from a replica follower, driven through
    the hold buffer, gives both detectors the same step.

Coupling through the preamp tail
    With the preamp running during acquisition, the hold that fell first
    pulled the other down through the pair's shared tail and gate capacitance.
    With the output lagging 90 degrees this shifted the holds by 7 mV. The
    preamp is now off while ``clk`` is low, and the latch waits 200 ns for it.
    Turning the pair on still lifts both holds by about 45 mV in common mode.

Follower well at ``vdd``
    The source junction of a well at ``vdd`` leaked 1.7 nA into the hold at
    fast_hot (0.11 nA per um of width), against a budget of 20 pA. The well
    is now driven by the hold buffer. The hold then sits at about 0.09 V at
    fast_hot and 0.22 V at tt.

Open items
----------

- Hold leakage at fast_hot is still about 1.4 nA, so the droop budget
  (0.05 mV per tone period) is unmet. About 1 nA comes from the reset-level
  switch ``xsr``, whose drain sits 0.15 V above the hold, and it needs a T
  arrangement with its middle node on the buffer. The rest is not yet traced.
- The decision takes 148 ns at tt, against "well within 100 ns", because of
  the preamp delay. The sequencer reads ``out`` 1 us later, so the function
  is not affected.
- The turn-on of the preamp compresses the hold difference. Its effect on
  the offset sigma is what the ``offset`` mismatch run measures.
- slow_cold and fast_hot have not been run on the final circuit.
