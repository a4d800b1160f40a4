Tone-phase run
==============

The calibration must not depend on where the bench's tone stands against the
clock. ``make tone-phase-run`` calibrates the whole circuit at tt with the tone
at 0, 18 and 36 degrees, and at 18 degrees with the tone started 2.6 us late
(the tone pins sit at the common mode until then), each with
``signoff sim signoff/leewaytune.toml calibration --corner tt`` and a
``tone_deg`` or ``tone_delay_us`` setting.

The runs below were made on commit 801bf3c, with the extracted
slave core. The 18 degree row is the ``calibration`` row of the clean-clone
``.ci/run`` of 4ba9eaa, whose circuit is the same.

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
     - 8
     - 283.5
     - -0.578 %
     - 0.7088
   * - 18 degrees
     - 19
     - 8
     - 283.5
     - -0.577 %
     - 0.7088
   * - 36 degrees
     - 19
     - 8
     - 283.5
     - -0.576 %
     - 0.7088
   * - 18 degrees, 2.6 us late
     - 19
     - 8
     - 283.5
     - -0.582 %
     - 0.7088

Every run ended with the same code and trim, so the final vtune and corner
agree within 0.006 %. On an earlier tree (commit 231bd7a, schematic core) the
four runs also agreed, at -0.13 % with code 19 and trim 5. The calibration
bench prints no release times, so where each release fell is not read from
these runs. The logic bench sweeps the release over every tone phase in 1
degree steps.
