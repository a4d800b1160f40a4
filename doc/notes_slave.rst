Slave signal path notes
=======================

The slave is a fully differential Tow-Thomas biquad. ``biquad`` holds two
``opamp_fd`` integrators, ``slave_core`` (every resistor string and the
integrating MIM) and the input mux. OA1 is the lossy integrator (R1, RQ, C),
OA2 the plain integrator (R2, C), and R3 returns OA2's output to OA1 with the
sides crossed. The low-pass output is OA2's, loaded with 2 pF a side.

Tune point of rmos
------------------

At tt, 27 °C and trim code 8, ``rmos`` with ``units=7`` equals 79.8 kOhm
(7 Ru) at vtune = 0.715 V, with the ends at VCM = 0.30 V. The triode group
then carries 11.97 kOhm, so rho = 0.150. At slow_hot (ss, 1.08 V, 125 °C,
rppd wcs) the group reaches the bottom of the rho band (0.12 of the 72.5 kOhm
target) at vtune = 0.91 V, 70 mV below VDD - 0.1 V. At fast_cold the top of
the band (rho = 0.18) needs vtune = 0.67 V.

rmos
----

The poly is one rppd a piece (w = 1 um) whose length scales with ``units``,
so the 5, 7 and 28 unit strings are the same element stretched. A row of
series units would match the drawn array better, but a SPICE subcircuit
cannot repeat an instance by a parameter. Each piece is 0.274 um shorter than
its share to take out its two contacts (70 ohm together at w = 1 um). The
triode group is one sg13_lv_nmos with W = 8 um and L = ``units`` um, and the
trim and bypass switches are 0.13 um NMOS whose width goes as 1/``units``,
so their share of the string stays the same in master and slave.

========  =====================================================
Code      Poly, as a fraction of the nominal poly at code 8
========  =====================================================
0         0.720
8         1.000
15        1.245
========  =====================================================

opamp_fd
--------

The input stage is a PMOS pair (W/L = 64/2, 10 uA a side) on NMOS loads
(8/5) whose gates the CMFB drives. The second stage is an NMOS common source
(6/0.5, 30 uA) with a PMOS source, compensated by 1.6 pF and 5 kOhm. The CMFB
is two PMOS pairs, each comparing one output with ``vcm``, into a diode that
the loads mirror, so ``vcm`` only sees gates and the outputs see no resistive
load. Every current comes from the 5 uA diode on ``ib``, so the op-amp draws
nothing when ``ib`` stops. The op-amp takes 95 uA.

Input mux
---------

The mux switches sit at OA1's virtual ground, one after the signal R1 and one
after the tone R1, so neither sees the signal swing. An always-on switch of
the same size sits between R3 and the virtual ground to match them, so the
DC gain does not depend on the switch resistance.

Benches
-------

Every bench first sets the trim by the logic's rule. It measures the poly of
a 7 unit string at code 8 with its NMOS bypassed, and the MIM of a 10 pF
replica, and takes the code nearest to poly = 0.85 of the resistance that
puts 10 pF at 200 kHz. Then a 13-step bisection on vtune puts the -3 dB point
(relative to the gain at 1 kHz) at 200 kHz.

``stability`` uses Tian's method for the differential loop: a voltage source
in series with each output and a current into the far side, with the loop
gain taken as T = (Tv Ti - 1)/(Tv + Ti + 2). The CMFB senses the outputs
inside the op-amp, so a break at the output pins leaves its loop closed.
The common-mode loop is therefore taken from the response to the op-amp's own
``vcm`` pin. ``vcm`` enters the CMFB pairs exactly where the output common
mode does, so the response is H = T/(1 + T) and T = H/(1 - H). Both methods
keep the DC operating point.

``noise`` integrates ngspice's differential output noise from 1 kHz to
1 MHz. It runs with the sparse solver because KLU gives wrong ``.noise``
results. We checked that rppd makes thermal noise (12.7 nV/rtHz from a
9.8 kOhm piece into 1 MOhm, against 12.8 for 10 kOhm).

``thd`` drives 400 mVppd at 20 kHz through 1 kOhm a side, settles for two
periods and writes four periods on a 10 ns grid. ``measure/thd.py`` takes
the FFT over the whole periods and sums harmonics 2 to 10. The bench also
prints rho of R1 (from a replica string at the chosen trim and vtune) and the
overdrive of its NMOS group at VCM.

Schematic results
-----------------

These are schematic figures from ``signoff sim`` at each corner, with the
trim and vtune that the benches choose themselves.

===========  ====  ======  =====  ======  ======  =====  =====  =====  =====
Corner       Trim  vtune   rho    Vov     THD     Noise  PM 1   PM 2   CMFB
             code  (V)            (mV)    (dB)    (uV)   (deg)  (deg)  1/2
===========  ====  ======  =====  ======  ======  =====  =====  =====  =====
tt           8     0.687   0.172  179     -77.7   80.2   79.9   68.9   64/60
slow_cold    3     0.678   0.184  129     -69.7   67.8   89.0   78.2   71/67
slow_hot     2     0.743   0.188  311     -76.8   93.0   79.2   68.9   65/61
fast_cold    15    0.659   0.179  106     -69.6   71.3   79.2   66.7   63/58
fast_hot     14    0.703   0.173  267     -81.0   96.9   70.9   59.0   56/51
===========  ====  ======  =====  ======  ======  =====  =====  =====  =====

rho sits near 0.17 rather than 0.15 after the trim rule. The biquad needs
about 1.7 % more resistance than 1/(2 pi 200 kHz C) for a 200 kHz -3 dB
point, because Q = 0.714 puts the -3 dB point 1 % above f0 and the op-amps
and switches add the rest, and the NMOS takes up that difference. At tt the
DC gain from the R1 input node is 0.9977, which is 0.23 % low and slightly
outside the 0.2 % budget. The 1 kOhm source adds another 1.2 % of loss,
which the tone and the divider share. The slave draws 190 uA at tt.

Design failures and fixes
-------------------------

Op-amp flicker noise
    The first cut (input pair 24/1, loads 2/2) gave 109 uVrms at tt, with
    1.07 uV/rtHz at 1 kHz at the output. The per-device noise showed the
    flicker of the input pair and of the NMOS loads of OA1, whose noise
    reaches the output with a gain of 3.4 below the corner. The pair grew to
    64/2 and the loads to 8/5, which brought tt to about 83 uVrms and
    fast_hot from 100.5 to 96.9 uVrms.

Output stage near triode at slow_cold
    THD at slow_cold was -58.5 dB although rho and the overdrive there were
    no worse than at tt. At 1.08 V the output common mode is 0.27 V and the
    100 mV swing left the second-stage NMOS (3/0.5 at gm/ID 10) with less
    VDS than its saturation voltage at the negative peaks. Widening it to
    6/0.5 (gm/ID 13) gave -69.5 dB and also raised the phase margin of OA2
    at fast_hot from 53.8 to 62 degrees.

Leakage in DC resistance checks
    A 1 mV DC test of the string read several kOhm high at fast_hot,
    because junction leakage at 125 °C is comparable with 13 nA of test
    current. The string is measured by AC everywhere instead.

Layout
------

``slave_core`` is drawn by ``layout/slave_core.py``, described in
``doc/slave_core_layout.rst``. The core's strings use ``rmos_drawn``, which is
``rmos`` without its estimated wire load, and the core's own estimated loads
(20 fF on each virtual ground and output) are gone, because the extracted
netlist now brings the wiring. The master and the benches' replicas keep
``rmos`` with its load until they are drawn.

Every drawn bar has its own pair of contacts, so a 7 unit string is 1.0 %
above the schematic at tt (10.615 against 10.513 kOhm per unit at code 8,
``core_strings`` bench). RQ has more pieces per unit than R1 to R3, which
adds about 0.15 % to the spread of resistance per unit between strings.

Design failures met while drawing:

Untied substrate
    The first LVS put the bodies of all 60 NMOS on an untied substrate net.
    The metal1 riser of each substrate tie started 30 nm above the tie's own
    metal1, so no tie reached ``vss``. The riser now overlaps the tie.

Small metal islands
    Stacked vias left metal2 to metal4 pads of 0.29 um square (0.084 um²),
    under the 0.144 um² minimum area (M2.d to M4.d, 132 places). Every
    intermediate pad is now 0.29 by 0.52 um.

Wide Metal5 plates
    The Metal5 bottom-plate buses ran 0.5 um from the plates of the other
    group, but a line wider than 5 um needs 0.6 um over a parallel run of
    10 um (M5.f, 115 places). The buses moved 0.2 um further out.

Neighbouring landings
    RQn and R2p both start on ``o1p`` and their tracks are neighbours, so
    their via pads at the trunk sat 0.18 um apart (M2.b, M3.b). The two
    landings of a net are now joined on metal2 and metal3.

Stopband
--------

The calibration bench sweeps the calibrated slave to 50 MHz and prints its
gain against DC at four points. The figures below come from the clean-clone CI
run of commit 863a1a4 (``signoff run``, calibration bench, extracted core).
A second-order Butterworth at 200 kHz gives -28.0, -68.0, -80.0 and -96.0 dB
at the same points.

==========  ==========  ==========  ==========  ==========
Corner      1 MHz (dB)  10 MHz      20 MHz      50 MHz
==========  ==========  ==========  ==========  ==========
tt          -27.90      -66.28      -75.59      -80.29
slow_cold   -27.85      -66.60      -76.19      -80.08
slow_hot    -27.98      -65.64      -74.83      -79.18
fast_cold   -27.89      -66.95      -76.51      -81.88
fast_hot    -28.14      -65.67      -74.45      -80.89
==========  ==========  ==========  ==========  ==========

Above about 10 MHz the response flattens. Most of the floor is coupling in the
layout. In hand runs of the tt response deck on the earlier layout (commit
86338b0) the extracted core read -72.3 dB at 20 MHz and -75.2 dB at 50 MHz.
With only its capacitors to ground it read -74.5 and -91.1 dB, and with the
couplings between the first integrator's outputs and the second's taken out
(o1n to o2n 51 fF, o1p to o2p 46 fF, o1p to o2n 18 fF) -74.3 and -79.5 dB.
The schematic core reads -74.5 and -91.6 dB, so the op-amps' own
feed-forward sets the floor near 20 MHz. Shielding the o1 and o2 wires from
each other in the layout would lower the 50 MHz figure and is not done yet.
