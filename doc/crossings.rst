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

The run below was made on commit a21b764, with the schematic slave core and
the filter shape of today's tree, but before the detection and master
changes and before the core was drawn (``signoff sim runs/crossings.toml
startup stability thd noise master`` over the six corners, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - thd
     - -60 dB
     - -75.8 dB
     - ss_bcs_cold
   * - noise
     - 100 uVrms
     - 98.7 uVrms
     - ss_bcs_hot
   * - OA1, OA2 phase margin
     - 55 degrees
     - 80.9, 71.1 degrees
     - fast_hot_low
   * - CMFB1, CMFB2 phase margin
     - 45 degrees
     - 59.9, 56.8 degrees
     - fast_hot_low
   * - master phase margin
     - 55 degrees
     - 96.9 degrees
     - slow_cold
   * - master overshoot
     - 15 %
     - 30.7 % (ff_wcs_cold), 18.1 % (ss_bcs_cold)
     - missed
   * - startup
     - 20 us
     - 1.02 us
     - ff_wcs_hot

The master missed at two crossings. That master bench held the trim at 8
rather than the rule's step, and the master has since been changed (a
200 kOhm low-pass ahead of vtune, the bench at the circuit's trim), which
brought the five corners to 4.15 % or less. The crossings have not been
repeated on the present tree, so the item stays in ``signoff/pending``
(crossing_runs). Noise at ss_bcs_hot is the closest figure to its limit.
