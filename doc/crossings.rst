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

The run below was made on commit 801bf3c, with the extracted slave core, the
present master and the non-overlap clock with its own inverters
(``signoff sim runs/crossings.toml startup stability thd noise master`` over
the six corners, the command of ``make crossings``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - thd
     - -60 dB
     - -77.0 dB
     - ss_bcs_cold
   * - noise
     - 100 uVrms
     - 99.0 uVrms
     - ss_bcs_hot
   * - OA1, OA2 phase margin
     - 55 degrees
     - 77.9, 69.4 degrees
     - fast_hot_low
   * - CMFB1, CMFB2 phase margin
     - 45 degrees
     - 59.2, 56.0 degrees
     - fast_hot_low
   * - master phase margin
     - 55 degrees
     - 96.9 degrees
     - ss_bcs_hot
   * - master overshoot
     - 15 %
     - 3.77 % at the rule's trim, 4.89 % one trim lower
     - ss_bcs_cold, ff_wcs_cold
   * - startup
     - 20 us
     - 1.03 us
     - ff_wcs_hot

Every figure is met at all six crossings. Noise at ss_bcs_hot is the closest
to its limit, 1 % under it. On the earlier tree (commit a21b764, schematic
core) the master missed at ff_wcs_cold (30.7 %) and ss_bcs_cold (18.1 %),
with its bench held at trim 8 and before the 200 kOhm low-pass ahead of
vtune.
