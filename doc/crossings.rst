Crossings
=========

Beside the five sign-off corners, each block's shortest bench is run where
the specification's ranges cross: slow and cold, fast and hot at 1.08 V, and
the passives against the transistors (ss transistors with bcs resistors and
capacitors, ff transistors with wcs ones, each at both temperatures).
``make crossings`` runs startup, stability, thd, noise and master on the
corners of ``runs/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - VDD (V)
     - Temp (degC)
     - Passives
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 1.08
     - -40, 125
     - bcs
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - 1.32
     - -40, 125
     - wcs

The run below was made on commit 863a1a4, with the extracted slave core, the
unit triode devices of 12 um / 7 um, the master's own reference buffers and
its ramp compensation (``signoff sim runs/crossings.toml startup stability
thd noise master`` over the six corners, the command of ``make crossings``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - thd
     - -60 dB
     - -72.9 dB
     - ss_bcs_cold
   * - noise
     - 100 uVrms
     - 100.7 uVrms (missed)
     - ss_bcs_hot
   * - OA1, OA2 phase margin
     - 55 degrees
     - 78.4, 69.6 degrees
     - ss_bcs_hot, fast_hot_low
   * - CMFB1, CMFB2 phase margin
     - 45 degrees
     - 53.0, 55.6 degrees
     - fast_hot_low
   * - master phase margin
     - 55 degrees
     - 73.0 degrees
     - ss_bcs_hot
   * - master overshoot
     - 15 %
     - 16.6 % (missed) at the rule's trim
     - ff_wcs_cold
   * - startup
     - 20 us
     - 0.91 us
     - ff_wcs_hot

Two figures miss at the crossings, and both are listed in
``signoff/pending``. Noise at ss_bcs_hot reads 100.7 uVrms, 0.7 % over its
limit (99.0 uVrms on commit 801bf3c, and 99.3 uVrms at fast_hot_low now).
The master overshoots by 16.6 % at ff_wcs_cold against 3.77 % on commit
801bf3c: the wider triode devices raised the master's gain per clock, which
grows as the NMOS beta, and ff transistors with wcs passives give the highest
gain. At the five sign-off corners the worst is 13.1 % at fast_cold. The other
figures hold at all six crossings. On the earlier tree (commit a21b764,
schematic core) the master missed at ff_wcs_cold (30.7 %) and ss_bcs_cold
(18.1 %), with its bench held at trim 8 and before the 200 kOhm low-pass
ahead of vtune.

With the tune low-pass cut from 100 to 20 kOhm (master notes, Tune low-pass
against the loop's damping) and the master bench's 95 us step, the master at
ff_wcs_cold overshoots by 4.47 % at the rule's trim 3 and by 6.38 % one trim
lower, with 77.2 degrees of phase margin (``signoff sim runs/crossings.toml
master --corner ff_wcs_cold``, schematic). That miss is closed. The other
benches and crossings were not rerun on this tree, so noise at ss_bcs_hot
stays open.
