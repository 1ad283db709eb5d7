Controller cases on the sign-off fits
=====================================

When the controller testbench's fits were replaced by fits built from the sign-off run of commit 264969c, four cases failed that had passed on the development fits. The fits themselves load and pass every model check.

.. list-table::
   :header-rows: 1

   * - Case
     - Cause
   * - tt fit, track-only start 5, -5 and 3 units off
     - The tt lock code is coarse 6 fine 3, three units above a handover, so the dither after lock hands coarse over and the case's check that coarse holds while locked fails.
   * - ss fit, lock, then GAIN 21 and a 2 ps step make the loop cycle
     - The ss thresholds lie on a 1 ps grid with four of them at one lead, so after the step the loop settles into a one-unit dither (fine 15 to 16) whose counts of 7 to 9 stay inside the lock window.
   * - ff fit, cold start at 2.5 GHz
     - The zero-point count at 2.5 GHz is 2, so calibration fails (see the note on calibration at ff below 3.2 GHz).

The first three depend on where the fit puts the lock code and the thresholds, and they need cases that take their start and gain from the fit. The last is a design failure of the detector.
