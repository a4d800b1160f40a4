Slave core layout
=================

``slave_core`` holds every resistor string and integrating capacitor of the
slave, both sides. It is drawn by ``layout/slave_core.py``, a gdstk script that
writes ``build/gds/slave_core.gds`` (``make layout``). The GDS is never
committed. The script draws the kit's devices itself (rppd, sg13_lv_nmos,
cap_cmim and the substrate tie) with the layers of the kit's PCells, so Magic
and the KLayout deck recognise them, and it routes every net by hand with
fixed tracks.

.. image:: slave_core_layout.png

``doc/slave_core_layout.png`` is drawn by ``layout/plot.py`` (``make
layout-plot``). The cell is 330.4 um by 366.8 um (0.121 mm²), which is 81 %
of the 0.15 mm² that the architecture allows for the whole core. The dummy
ring takes 30 of the 70 MIM units, and the 10.6 um channels between MIM rows
are wider than the rules need, so the array can still shrink.

Floorplan
---------

The MIM array fills the lower 260 um. Above it, from bottom to top, sit a
distribution channel, the row of trim slices with their switches and triode
groups, the gate lines, and the row of fixed poly. Four metal4 trunks on the
left carry the bottom plates (op-amp outputs ``o1p``, ``o1n``, ``o2p``,
``o2n``) up to the fixed poly, and four on the right carry the top plates
(virtual grounds ``vg1p``, ``vg1n``, ``vg2p``, ``vg2n``) up to the
distribution channel, where the outputs of RQ and R2 join them.

Each string is drawn as in ``rmos``: the fixed poly, the four trim segments,
the four trim switches, the triode group and the bypass. Because the drawn
pieces are in series, LVS merges them and compares their total length with
the schematic's single resistor.

Fixed poly
----------

The fixed part of each string (0.72 of its poly at code 8) is split into an
even number of equal bars, w = 1 um, at a 2 um pitch in one row:

==========  ======  ====  ============
String      Units   Bars  Bar length
==========  ======  ====  ============
R1, R2, R3  7       8     23.58 um
RQ          4.81    6     21.59 um
==========  ======  ====  ============

The left half of the row takes half the bars of every string in turn
(``r1sp r1sn r1tp r1tn rqp rqn r2p r2n r3p r3n``, four rounds, RQ missing
from the last), and the right half is its mirror image, so every string has
its centroid at the middle of the row and each p string lies beside its n
string. Two dummy bars on ``vss`` end the row on each side. The bars of a
string are joined in order by metal2 tracks above and below the row, one
track per string. Both ends of a string land on its top track, from which the
``a`` end leaves to the left and the ``t3`` end to the right.

Trim slices
-----------

Each string has a 16 um slice below the fixed poly. It holds eight bars
(seg3 as four, seg2 as two, seg1 and seg0 as one each), and above them the
four trim switches, the bypass and the triode group, all one-finger
sg13_lv_nmos, with a substrate tie at its right edge. RQ's triode group is
seven of the unit devices (two in parallel from ``mid`` to ``n``, five in
parallel from ``n`` to ``b``), so its slices are 71.2 um wide, with ``n`` on
its own channel track and a substrate tie after every second device to keep
every active area within the 20 um of the latch-up rule. The slices are placed
``r1sp r1tp rqp r2p r3p r3n r2n rqn r1tn r1sn``, mirrored about the middle,
and two dummy bars on ``vss`` end the row on each side. The string's ``b``
end leaves downward along the bypass drain, to a port label or to its
virtual-ground line in the distribution channel.

=====================  ================  ================
Device                 R1, R2, R3        RQ
=====================  ================  ================
trim switch, bypass    10 / 0.13 um      14.555 / 0.13 um
triode group           12 / 7 um         7 of 12 / 7 um
=====================  ================  ================

MIM array
---------

The 40 units (1 pF, 25.77 um square) of the four integrating groups sit in
5 rows of 8 at a 28 um by 37 um pitch, inside a ring of 30 dummy units whose
plates are tied together and to ``vss``. Rows are listed bottom to top:

===  ==========================================
Row  Groups, left to right
===  ==========================================
5    c2p c1p c2p c1p c2p c2p c1p c2p
4    c2n c1n c2n c1n c2n c2n c1n c2n
3    c1p c1n c1n c1p c1p c1n c1n c1p
2    c2n c1n c2n c2n c1n c2n c1n c2n
1    c2p c1p c2p c2p c1p c2p c1p c2p
===  ==========================================

The pattern is symmetric about the centre of the array, so each group has
its centroid there. Every row holds two groups. The first group of a row
takes its top plate up and its bottom plate down, the second the other way,
so each channel between rows carries two TopMetal1 buses (top plates, to the
right trunks) and two Metal5 buses (bottom plates, to the left trunks), and
no stub crosses a bus of its own layer.

Ports
-----

Every port is labelled on metal in the top cell.

==========================  ======  ==========================================
Ports                       Layer   Place
==========================  ======  ==========================================
sigp sign tonep tonen       Metal2  left end of their tracks, x = 35.2 um
s1p s1n t1p t1n f3p f3n     Metal3  foot of their slice's drop, y = 265.1 um
o1p o1n o2p o2n             Metal4  left trunks, x = -9.0 to -4.5 um
vg1p vg1n vg2p vg2n         Metal4  right trunks, x = 285.5 to 290.0 um
vtune sh0 sh1 sh2 sh3 vss   Metal2  left end of the gate lines, x = 39.0 um
==========================  ======  ==========================================

Verification
------------

``signoff/slave_core.toml`` is a configuration of kind analog for this cell
alone (``make signoff-layout``). It runs the kit's KLayout DRC deck on one
thread, Magic's extraction and netgen's match against
``cells/slave_core.spice``, and the ``core_strings`` bench on the extracted
netlist. Only capacitance is extracted, so wire resistance is not in the
netlist. The deck's antenna rules are not run, and its density rules are left
out because the cell is not a finished tile (``density`` is not set).

Its one row, ``string_scaling``, holds the resistance per unit of the ten
strings at code 8 within 1 % of each other, largest less smallest over the
mean. Q follows RQ over R, so this bounds the shift of Q by the drawing. Its
planted fault (``layout_t0_short``) moves the t0 tap of every slice onto
bar 6, which shorts t0 to t1, and LVS must fail.

The results below come from ``signoff run signoff/slave_core.toml`` (``make
signoff-layout``) on this tree, which ended SIGNOFF PASS.

=============================  =============================================
Check                          Result
=============================  =============================================
DRC, kit KLayout deck          0 errors (front end, back end, maximal deck)
LVS                            match, 162 devices and 24 ports
area                           121,212 um²
wiring capacitance             3,227 fF in all, extracted
string_scaling, tt             0.67 % extracted
string_scaling, slow_hot       0.67 % extracted
string_scaling, fast_cold      0.69 % extracted
resistance per unit, tt        10.325 kOhm extracted
planted fault                  caught by LVS
=============================  =============================================

RQ is built from the unit device (Master, bias and top-level notes, Replica
did not track the slave over temperature). Most of the
string_scaling figure is RQ by design: the bench holds vtune at 0.75 VDD,
where the NMOS carry little, and RQ's 4.81 units of poly then read 0.5 %
high per unit against its nominal 4.79. With the former 8u/4.79u device the
figures were 0.32, 0.45 and 0.29 % extracted.

The drawn strings are 1.0 % above the schematic at tt because every bar has
its own pair of contacts (about 70 ohm a pair): a 7 unit string has 16
pieces where the schematic has 5. The master's replica is still the
schematic ``rmos_replica``, so until it is drawn the same way the slave sits about
1 % low in corner before calibration, which the bank takes up (about 1.5 LSB).

The largest wiring capacitances are the outputs to ``vss`` (86 to 105 fF a
net), vtune to ``vss`` (76 fF), and the TopMetal1 buses of neighbouring virtual
grounds (``vg1p`` to ``vg1n`` 63 fF). Each capacitance from an output to a
virtual ground is at most 25 fF, 0.25 % of an integrating group.

Whole-circuit benches on the extracted core
-------------------------------------------

``signoff/leewaytune.toml`` gives ``slave_core`` its layout, so every bench
that uses the core simulates the extracted netlist. These figures are from
``signoff sim signoff/leewaytune.toml BENCH --corner tt`` with the extracted
core and every other block from its schematic.

The schematic column is the same command with ``--schematic``. Each bench
sets its own trim (code 8 at tt) and searches vtune for a 200 kHz corner, so
the extracted core, whose strings are 1 % higher, settles at a vtune 9.7 mV
higher and a lower NMOS share.

=====================================  ==========  ==========  =========
Figure (tt)                            Schematic   Extracted   Limit
=====================================  ==========  ==========  =========
vtune of the bench's search (V)        0.7397      0.7494
rho of the R1 replica (thd)            0.1335      0.1281
THD, 400 mVppd at 20 kHz (dB)          -81.27      -81.36      ≤ -60
output noise, 1 kHz to 1 MHz (µVrms)   80.36       80.58       ≤ 100
phase margin, OA1 (°)                  90.06       86.69       ≥ 55
phase margin, OA2 (°)                  81.16       79.02       ≥ 55
phase margin, CMFB of OA1 (°)          67.90       67.09       ≥ 45
phase margin, CMFB of OA2 (°)          65.02       64.24       ≥ 45
=====================================  ==========  ==========  =========

The wiring takes 2.1 to 3.4° off the differential phase margins at tt. The
bench's rho comes from its own schematic replica of R1 at the vtune found.

fast_hot has the smallest margins on the schematic. With the extracted core
(``signoff sim signoff/leewaytune.toml stability --corner fast_hot``, trim
code 14) they are 77.8° for OA1, 69.1° for OA2, and 58.7° and 55.6° for the
common-mode loops, against 55° and 45°. The other corners of thd, noise and
stability were not run on the extracted core.

The whole circuit was calibrated once at tt with the extracted core
(``signoff sim signoff/leewaytune.toml calibration --corner tt``, 33.3 CPU
minutes). It ended at 200.49 kHz, a corner error of +0.245 %, with bank code
20, trim 5 (the rule gives 7.9), ready at 283.5 µs and 412.6 µA after ready.
At that point vtune is 0.651 V, rho 0.231 and the R1 overdrive 143 mV, and
the fitted response has f0 = 197.91 kHz and Q = 0.7166. This calibration was
not run on the schematic of the same tree, so the share of the bank code
that the drawn strings take (about 1.5 LSB expected) is not measured. The run
came before the bench gained its held-code mode for the drift run, which
leaves the default run as it was.
