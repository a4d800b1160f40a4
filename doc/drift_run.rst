Drift run
=========

After ready the codes are held and only the master keeps tracking, so a part
calibrated at one temperature must hold its corner at the other end of the
range. ``make drift-run`` (``runs/drift.py``) calibrates the whole circuit at
-40 and at 125 degC for each process (tt at 1.2 V, ss at 1.08 V with wcs
passives, ff at 1.32 V with bcs passives, as their corners), then holds each
run's code and trim at the other temperature. The held run closes the
master's loop at those codes for 200 us with the slave as its load, and
measures the slave's corner at the mean vtune of the last 20 us (the
calibration bench with ``hold_code`` and ``hold_trim`` set). Every figure is
from the extracted slave core, on commit 863a1a4.

.. list-table::
   :header-rows: 1

   * - Process
     - Calibrated at
     - Code
     - Trim
     - Corner there
     - Held at
     - Corner there
   * - tt
     - -40 degC
     - 18
     - 8
     - +0.25 %
     - 125 degC
     - +0.93 %
   * - tt
     - 125 degC
     - 17
     - 8
     - +0.16 %
     - -40 degC
     - -0.37 %
   * - ss
     - -40 degC
     - 18
     - 3
     - +0.12 %
     - 125 degC
     - +0.58 %
   * - ss
     - 125 degC
     - 17
     - 3
     - -0.18 %
     - -40 degC
     - -0.49 % (hand run)
   * - ff
     - -40 degC
     - 17
     - 15
     - -0.27 %
     - 125 degC
     - +0.21 %
   * - ff
     - 125 degC
     - 14
     - 15
     - -1.43 %
     - -40 degC
     - -2.13 %

The held run of ss at -40 degC stopped at 10.017 us with 'timestep too small'
(on ``ibias``, then ``ibint``) with the bench's held deck, with KLU and a 5 ns
step, without KLU, and with the former 20 ns step, also after the bias pin
got its 1 pF as in the calibration transient (commit bfed0c1). The same deck
with trtol 1 and the 5 ns step ran to its end (vtune 0.64989 V over the last
20 us), and so did reltol 1e-4 with the 20 ns step (0.64993 V). The corner in
the table is the calibration bench's response deck of the ss calibration at
-40 degC (trim 3) with vtune set to 0.64989 V, run by hand. The held deck's
stop at slow_cold stands in ``signoff/pending`` (held_slow_cold).

Every case stays within ±4 %, and the worst move over the range is
0.7 % (ff and tt, hot to cold or cold to hot). On commit 70f1b5f, before the
replica and RQ were built from the unit device and before the
switched-capacitor changes, tt calibrated at 125 degC read +4.82 % at
-40 degC and -1.27 % the other way. The master now follows the slave over
temperature within about 0.7 %. ff calibrated at 125 degC carries the
fast_hot trim of that commit, one step above the rule, into the cold, which
is why that row is the widest. The coarse search now picks trim 14 there
(master notes, Coarse search at fast_hot); the drift run was not repeated.
