Design review
=============

The plan was reviewed before any circuit work. Each fault below was shown by a
worked case, fixed in the plan and is covered by the test or run named
beside it. A second reading of the plan added rows 15 to 17. The status says
what has been run so far, all on the schematic. A run named here that has not
been made is marked as open, and the matching item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - The replica ran from VCM + 100 mV into VCM, so its NMOS averaged
       50 mV above the slave's. At fast_cold the slave came out 19 to 44 %
       fast and the bank railed at code 0.
     - serious
     - NMOS of every string grouped at its virtual-ground end, and the
       master's virtual ground placed rho x 100 mV / 2 below VCM.
     - ``calibration`` prints the final code at every corner (README).
       Open: slow_cold stops before ready, and the master's dynamic error
       still moves the trim down.
   * - 2
     - The tune range ignored the NMOS beta's temperature slope, so at
       fast_cold the NMOS took 93 mV of swing at 0.03 V overdrive and THD
       was about -40 dB.
     - serious
     - 4-bit coarse poly trim, chosen open-loop, so the NMOS carries
       rho = 0.15.
     - ``thd`` at every corner, printing the R1 overdrive: -69.6 to
       -81.0 dB on the schematic. Met.
   * - 3
     - The search equalises the response at the 400 mVppd tone, but the row
       reads the small-signal corner, 2 to 11 % apart at rho = 0.57.
     - serious
     - rho = 0.15 holds the shift under 0.3 %.
     - ``calibration`` measures the small-signal corner after a tone
       calibration, at every corner.
   * - 4
     - Master loop gain moved 4 to 36 times over the corners and a
       continuous integrator with an RC pole had 14 degrees of margin at
       fast_cold.
     - serious
     - Sample and hold once a clock after the charge transfer, loop gain
       per clock at most 0.85 at fast_cold.
     - ``master`` at every corner: phase margin 96 to 99 degrees, overshoot
       0.8 to 7.1 %, but 69 % at fast_cold with the trim at 8. Open.
   * - 5
     - Weak-inversion followers creep per peak, and a strobe slot fitted to
       one tone phase left the output hold 15 % low with the tone 2.6 us
       late.
     - serious
     - The aux comparator finds the tone phase during lock, and the logic
       places release and strobe after the output peak.
     - ``logic`` over all five phase slots (0 failures). The late-tone
       transistor run is open.
   * - 6
     - A 0.15 um reset switch leaks 1.5 nA at fast_hot, a 0.94 mV
       difference between the two holds.
     - serious
     - Bootstrapped T-switch reset.
     - Hand run of the detector at fast_hot: about 1.4 nA of leakage, so
       open (``detector_droop``).
   * - 7
     - A fixed half-LSB capacitor shifts every trial alike, so the error
       stays one-sided.
     - moderate
     - The half-LSB bit is switched in with ready.
     - ``logic`` checks the bit at ready (0 failures), and the planted
       fault that drops it is caught.
   * - 8
     - Resistor noise is (3Q + 1 + 1/Q) kT/C per side, 70 to 73 uVrms, not
       55.
     - moderate
     - Budget 73 uVrms for resistors and 40 uVrms for op-amps.
     - ``noise`` at every corner: 67.8 to 96.9 uVrms on the schematic.
       Met.
   * - 9
     - vtune read at one instant carries up to 10 mVpp of ripple.
     - moderate
     - vtune averaged over the last 20 clock periods.
     - ``calibration`` averages it (``measure/corner.py``, tested).
   * - 10
     - With the code held after ready, a drift from 27 to 125 degC moved the
       corner -3.5 %.
     - moderate
     - Fixes 1 and 2.
     - Drift run outside CI. Open.
   * - 11
     - With the trim at mid-scale during lock, the master's loop gain reached
       3.6 to 5 per clock at fast_cold.
     - serious
     - Open-loop coarse search, master closed only at the chosen trim.
     - ``master`` at every corner (see row 4). Open at fast_cold.
   * - 12
     - A T-switch whose middle node sits at the reset level leaks as much as
       the single switch.
     - serious
     - The middle node follows the hold voltage while off.
     - Hand run at fast_hot, about 1.4 nA. Open.
   * - 13
     - A successive-approximation coarse search leaves a one-sided residual
       of a whole step, which with drift puts rho at 0.19 and THD near
       -56 dB.
     - serious
     - Coarse decisions rounded to the nearest step, THD budgeted at the
       band's top, ``thd`` choosing the trim by the logic's rule.
     - ``thd`` at every corner (met), ``logic`` checks the rounding (met).
   * - 14
     - At the band's bottom at slow_hot the master's time constant grows to
       7.7 us.
     - moderate
     - Nearest rounding narrows the band, fine steps settle 25 cycles.
     - ``master`` at slow_hot: 1.7 % overshoot. The settling time at the
       band's bottom is not yet measured. Open.
   * - 15
     - Calibrated hot and cooled to -40 degC, rho reaches about 0.21 from the
       half step, the 2 % mismatch and the poly's temperature slope, and
       THD rises to about -56 dB, while ``thd`` only runs at rho near 0.15.
     - serious
     - Open. The trim step, rho and NMOS are to be sized for the band with
       all three terms added, and ``thd`` is to report the worst of its
       band edges.
     - ``thd`` at the band edges. Open.
   * - 16
     - Master op-amp offset is a resistance error of 1 % per mV across the
       100 mV replica, so a 3 mV offset sets the poly 3 % low and rho near
       0.19, which no row sees.
     - serious
     - Open. Auto-zero the master integrator during reset, or hold its
       offset within the mismatch budget, shown by a master mismatch run.
     - Master mismatch run. Open.
   * - 17
     - Loop gain grows as rho squared, so an ordinary half-step residual
       (rho = 0.165) gives 1.03 per clock at fast_cold and rho = 0.18 gives
       1.22, both past the 0.85 that already uses the 15 % overshoot.
     - serious
     - Open. Size the integrator for 0.85 at fast_cold at the band's top,
       run the overshoot bench there and recheck settling at slow_hot.
     - ``master`` at the band's top. Open.
