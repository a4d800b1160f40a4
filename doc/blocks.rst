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

``vcm`` is VDD/4 (300 mV at 1.2 V). ``vref`` is vcm - 7.5 mV and ``vtop`` is
vref + 100 mV. Both feed the master only. Logic levels are 0 and ``vdd``, and
every logic input of an analog block is driven by a kit standard cell.

Port tables
-----------

========================  ==============================================================
Subcircuit                Ports
========================  ==============================================================
``rmos``                  ``a b vtune sh0 sh1 sh2 sh3 byp vss`` and parameter ``units``
``slave_core``            every resistor and MIM capacitor of the slave, both sides
``opamp_fd``              ``inp inn outp outn vcm ib vdd vss``
``opamp_int``             ``inp inn out ib vdd vss``
``biquad``                ``sigp sign tonep tonen mux muxb outp outn vtune sh0 sh1 sh2 sh3 vcm ib1 ib2 vdd vss``
``cap_bank``              ``top bot b0 b1 b2 b3 b4 half cref vss``
``master``                see ``cells/master.spice``
``nonoverlap``            ``clk p1 p1b p2 p2b vdd vss``
``peak_detector``         ``in hold rst rstb ib vdd vss``
``divider``               ``p n tap vss``
``comparator``            ``inp inn clk out ib vdd vss``
``cmp_mux``               ``ap an bp bn sel selb outp outn vdd vss``
``bias``                  see ``cells/bias.spice``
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

``peak_detector`` resets its hold node while ``rst`` is high (``rstb`` is its
complement). ``divider`` gives ``tap`` = ``n`` + 0.7071 (``p`` - ``n``) for the
AC part when ``p`` and ``n`` are the two sides of the tone.

``comparator`` resets while ``clk`` is low, decides on the rising edge, and
holds ``out`` (high when ``inp`` > ``inn``) until the next rising edge.
``cmp_mux`` passes ``ap``/``an`` while ``sel`` is low and ``bp``/``bn`` while
it is high.
