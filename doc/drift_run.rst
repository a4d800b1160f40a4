Drift run
=========

After ready the codes are held and only the master keeps tracking, so a part
calibrated at one temperature must hold its corner at the other end of the
range. ``make drift-run`` (``runs/drift.py``) calibrates the whole circuit at
tt and 1.2 V at -40 and at 125 degC, then holds each run's code and trim at
the other temperature. The held run closes the master's loop at those codes
for 200 us with the slave as its load, and measures the slave's corner at
the mean vtune of the last 20 us (the calibration bench with ``hold_code``
and ``hold_trim`` set). Every figure is from the extracted slave core.

The calibrations ran on commit 70f1b5f and the held runs with the deck of the
following commits (the held path's port list mended and its run lengthened
from 100 to 200 us, after vtune still moved 14 mV in the last 20 us at
125 degC).

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Code
     - Trim
     - Corner there
     - Held at
     - Corner there
     - vtune move in the last 20 us
   * - -40 degC
     - 20
     - 8
     - -0.45 %
     - 125 degC
     - -1.27 %
     - 0.99 mV
   * - 125 degC
     - 28
     - 8
     - +1.53 %
     - -40 degC
     - +4.82 %
     - 0.12 mV

A part calibrated hot and then cooled misses ±4 % by 0.8 %. Held at the hot
codes, the corner moves by +3.3 % from 125 to -40 degC while the master stays
locked, so the slave's RC drifts against the master's by more than the 2 %
that the corner budget gives the master-slave mismatch. Calibrated cold and
heated, it moves by -0.8 %. rho is 0.144 after the cold calibration and 0.092
after the hot one. The code of 28 at 125 degC also sits above the 4 to 27
that the corner runs aim for. The cause is not yet split between the
replica's and the slave's poly and NMOS shares and the bank's temperature
coefficient. The item stands in ``signoff/pending`` (drift_run).
