Tone-phase run
==============

The calibration must not depend on where the bench's tone stands against the
clock. ``make tone-phase-run`` calibrates the whole circuit at tt with the tone
at 0, 18 and 36 degrees, and at 18 degrees with the tone started 2.6 us late
(the tone pins sit at the common mode until then), each with
``signoff sim signoff/leewaytune.toml calibration --corner tt`` and a
``tone_deg`` or ``tone_delay_us`` setting.

The runs below were made on commit 231bd7a, with the schematic slave core,
before the detection and coarse-search changes that followed it. They have
not been repeated on the later tree.

.. list-table::
   :header-rows: 1

   * - Tone
     - Code
     - Trim
     - Ready (us)
     - Corner error
     - q_fit
   * - 0 degrees
     - 19
     - 5
     - 283.5
     - -0.13 %
     - 0.7151
   * - 18 degrees
     - 19
     - 5
     - 283.5
     - -0.13 %
     - 0.7151
   * - 36 degrees
     - 19
     - 5
     - 283.5
     - -0.13 %
     - 0.7151
   * - 18 degrees, 2.6 us late
     - 19
     - 5
     - 283.5
     - -0.131 %
     - 0.7151

Every run ended with the same code and trim, so the final vtune and corner
agree to the last digit. The calibration bench prints no release times, so
where each release fell is not read from these runs. The logic bench sweeps
the release over every tone phase in 1 degree steps.
