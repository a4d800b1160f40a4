Filter shape notes
==================

Q with the op-amps included
---------------------------

The Tow-Thomas Q is RQ/R with equal integrating capacitors, so RQ of 5 units
against 7 gave 0.714 on paper. The op-amps' phase lag at 200 kHz lifts it,
and the first whole-circuit build fitted 0.736 to 0.743 (+0.15 dB at
100 kHz, -0.55 dB at 400 kHz against the ideal response). RQ is now 4.79
units. The fit (``measure/shape.py``) takes the magnitude up to twice the
-3 dB corner, so poles and zeros in the MHz range do not pull it.

The AC fits below come from hand runs of the ``thd`` deck's tune search
(the rule's trim and vtune set for a 200 kHz corner) followed by an AC sweep
from 1 kHz to 50 MHz, schematic, with RQ at 4.79 units and the 45 uA output
stages.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - f0 (kHz)
     - Q
     - Stopband above ideal at 5 / 10 / 20 MHz (dB)
   * - tt
     - 0.739
     - 199.9
     - 0.7075
     - 1.5 / 3.7 / 5.9
   * - slow_cold
     - 0.712
     - 199.1
     - 0.7104
     - 1.0 / 2.8 / 5.3
   * - slow_hot
     - 0.825
     - 198.6
     - 0.7124
     - 2.6 / 5.6 / 7.2
   * - fast_cold
     - 0.688
     - 200.3
     - 0.7061
     - 0.9 / 2.6 / 4.7
   * - fast_hot
     - 0.782
     - 200.0
     - 0.7072
     - 2.3 / 5.4 / 6.3

Stopband and the output stage
-----------------------------

At high frequency the integrating capacitor carries the input current
straight to the op-amp's output, where the output stage's 1/gm turns it into
a voltage. With 390 uS that left the stopband 3.0 to 7.1 dB above an ideal
second order from 5 to 10 MHz at tt.

A resistor in series with each capacitor was expected to cancel this zero,
but it made things worse: at tt, 0.8, 1.5 and 2.5 kOhm gave 8.6, 11.3 and
15.4 dB at 10 MHz (against 7.1 dB with none), most likely because the resistor's own
zero with the capacitor adds to the feed-forward, and OA2's phase margin at
fast_hot fell from 59.0 to 56.7, 54.8 and 52.3 degrees. A larger output
stage works instead. At 45 uA (1.5 times) the excess at 10 MHz is 3.7 dB at
tt, and OA2's margin at fast_hot rises to 70.9 degrees because the second
pole moves out. Doubling the stage gave 1.9 dB but costs another 60 uA. The
1.5 times stage adds 60 uA to the supply.

Side effects
------------

With Q at 0.707 the slave's f0 equals its -3 dB corner, so it needs about
4.5 % less resistance than before for 200 kHz. At the rule's trim rho falls
from about 0.17 to 0.13 to 0.15, inside the designed band, and the overdrive
rises, so thd improves (-81.3 dB at tt, -76.6 dB at slow_cold, -77.7 dB at
fast_cold, ``signoff sim`` thd, schematic). The bank code that matches the
master to the slave rises by about 5 codes: with the code and trim held at
the old tt result (14 and 5) the corner is -3.24 % (``calibration`` at tt
with ``--at hold_code=14 --at hold_trim=5``, schematic).

THD at the top of the rho band
------------------------------

After drift the master can ask for more of the triode share than the
calibration left, so ``make thd-band-top`` runs the thd bench one and two trim
steps below the circuit's step at every corner (``signoff sim
signoff/leewaytune.toml thd --at trim_offset=1,2``, extracted core, tune voltage
held). Every case meets -60 dB, and two miss the -70 dB stretch row.

==========  ==========  ==========  ==========  ==========
Corner      One step    rho         Two steps   rho
==========  ==========  ==========  ==========  ==========
tt          -78.88 dB   0.166       -74.19 dB   0.198
slow_cold   -71.05 dB   0.179       -64.21 dB   0.222
slow_hot    -77.11 dB   0.187       -74.88 dB   0.225
fast_cold   -73.82 dB   0.162       -68.44 dB   0.189
fast_hot    -81.65 dB   0.158       -80.63 dB   0.184
==========  ==========  ==========  ==========  ==========
