Tone-phase run
==============

The calibration must not depend on where the bench's tone stands against the
clock. ``make tone-phase-run`` calibrates the whole circuit at tt with the tone
at 0, 18 and 36 degrees, and at 18 degrees with the tone started 2.6 us late
(the tone pins sit at the common mode until then), each with
``signoff sim signoff/leewaytune.toml calibration --corner tt`` and a
``tone_deg`` or ``tone_delay_us`` setting.

The runs below were made on commit 863a1a4 (``make tone-phase-run``), with
the extracted slave core.

.. list-table::
   :header-rows: 1

   * - Tone
     - Code
     - Trim
     - Ready (us)
     - Corner error
     - settle_mv
   * - 0 degrees
     - stopped
     -
     -
     -
     -
   * - 18 degrees
     - 17
     - 8
     - 293.5
     - -0.013 %
     - 0.093
   * - 36 degrees
     - 17
     - 8
     - 293.5
     - -0.013 %
     - 0.112
   * - 18 degrees, 2.6 us late
     - 17
     - 8
     - 293.5
     - -0.013 %
     - 0.134

The run with the tone at 0 degrees stopped at 126.012 us with 'timestep too
small' on node ``clk``, 12 ns after a falling clock edge, so it has no result.
This is the stop of review row 32 again, now with the faster simulator
settings (trtol 7, KLU and a 5 ns maximum step) that the calibration bench
took. On commit 801bf3c, with trtol 1 and a 20 ns step, the same run ended
at -0.578 %. It stands in ``signoff/pending`` (tone_phase_0).

On commit 801bf3c all four runs ended with code 19 and trim 8, within
0.006 % of each other (-0.576 to -0.582 %).

The three runs that ended chose the same code and trim and read the same
corner. On an earlier tree (commit 231bd7a, schematic core) the
four runs also agreed, at -0.13 % with code 19 and trim 5. The calibration
bench prints no release times, so where each release fell is not read from
these runs. The logic bench sweeps the release over every tone phase in 1
degree steps.
