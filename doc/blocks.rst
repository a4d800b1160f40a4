Blocks and ports
================

Every block is one ``.subckt`` in ``cells/NAME.spice``, written by hand and
sized from the gm/ID tables in ``gmid/tables/`` (made by ``gmid/sweep.py``).
Ports are listed in subcircuit order.

Bias currents
-------------

Every ``ib`` pin is a current of 5 uA that the ``bias`` block sinks out of the
consumer. The consumer holds its own diode-connected PMOS (source at ``vdd``)
on that pin and mirrors from it. A block whose ``ib`` stops carrying current
must settle into a state that draws no supply current.

Levels
------

``vcm`` is VDD/4 (300 mV at 1.2 V). ``vref`` is vcm - VDD/160 (7.5 mV at 1.2 V) and
``vtop`` is vref + 13 VDD/160 (97.5 mV). Both feed the master only, which buffers them. Logic levels are 0 and ``vdd``, and
every logic input of an analog block is driven by a kit standard cell.

Port tables
-----------

========================  ==============================================================
Subcircuit                Ports
========================  ==============================================================
``rmos``                  ``a b vtune sh0 sh1 sh2 sh3 byp vss`` and parameter ``units``
``slave_core``            ``sigp sign tonep tonen s1p s1n t1p t1n vg1p vg1n o1p o1n vg2p vg2n o2p o2n f3p f3n vtune sh0 sh1 sh2 sh3 vss``
``opamp_fd``              ``inp inn outp outn vcm ib vdd vss``
``opamp_int``             ``inp inn out ib vdd vss``
``biquad``                ``sigp sign tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm ib1 ib2 vdd vss``
``cap_bank``              ``left right b0 b1 b2 b3 b4 half cref vss``
``master``                ``vtop vref vtune p1 p2 ps lock sh0 sh1 sh2 sh3 byp rst rstb b0 b1 b2 b3 b4 half cref ib ibf ibt ibr hold href vdd vss``
``nonoverlap``            ``clk p1 p1b p2 p2b ps vdd vss``
``peak_detector``         ``in hold rst rstb acq acqb level ib vdd vss``
``divider``               ``p n tap out out_matched vss``
``comparator``            ``inp inn pre lat out ib vdd vss``
``cmp_mux``               ``ap an bp bn sel selb outp outn vdd vss``
``bias``                  ``ibias en enb calon vcm vref vtop ib_oa1 ib_oa2 ib_int ib_fol ib_buft ib_bufr ib_pdo ib_pdr ib_cmp ib_aux pdlevel vdd vss``
``leewaytune``            top level, pins as in the README
========================  ==============================================================

Notes on the ports
------------------

``rmos`` is a string of ``units`` Ru (Ru = 11.4 kOhm at the trimmed point) from
``a`` (far end) to ``b`` (virtual-ground end). The poly sits at ``a``, then the
four trim segments, then the grouped NMOS at ``b``. ``shK`` high shorts trim
segment K (2^K steps of 3.5 % of the nominal poly), so the trim code is the
complement of the four ``sh`` lines. ``byp`` high shorts the NMOS group, which
only the master uses during the coarse search. The slave ties ``byp`` to
``vss`` and keeps the switch as a dummy.

``biquad`` takes the tone when ``mux`` is high and the signal when it is low.
``outp``/``outn`` drive 2 pF per side in every bench.

``peak_detector`` holds the negative peak of its input while ``acq`` is high,
keeps its hold frozen while both ``acq`` and ``rst`` are low, and resets its
hold to a fixed level while ``rst`` is high (``rstb`` and ``acqb`` are the
complements). ``divider`` gives ``tap`` = cm + (29/41) (``p`` - ``n``) / 2 for
a differential tone, with six units on the side it follows, and passes
``out`` to ``out_matched`` through five units so the output detector sees the
tap's source resistance. The top level therefore feeds the output detector
from ``outn`` through ``out_matched`` and the divider's ``p`` from ``tonen``,
so both holds peak with ``outp`` and ``tonep``.

``master`` integrates the replica's current against the bank in p1, samples its
integrator in the pulse ``ps`` after p1 while ``lock`` is high, and drives
``vtune`` through a unity follower. ``rst`` high shorts the integrator and
``byp`` high bypasses the replica's NMOS.

``comparator`` runs its preamp while ``pre`` is high, resets its latch while
``lat`` is low, decides on the rising edge of ``lat``, and holds ``out`` (high
when ``inp`` > ``inn``) until the next rising edge of ``lat``. The logic raises
``lat`` half a clock after ``pre``.
``cmp_mux`` passes ``ap``/``an`` while ``sel`` is low and ``bp``/``bn`` while
it is high.
