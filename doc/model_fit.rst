Loop model fit file
===================

The real-number models of the line and detector run on a fit file, which the model and loop benches write into their run folder as ``fit.txt``. The Python model (``pitch_skew.model``) and the SystemVerilog models read the same file. In SystemVerilog one loader in ``dll_fit_pkg`` serves both the model's testbench (``+fit=PATH``) and the controller testbench, which reads ``tests/cases/fit_<corner>.txt``.

Format
------

Each line holds one key and its values, separated by spaces, and a line that starts with ``#`` is a comment. Every key must be present exactly once and in the order of the table. A missing, doubled, unknown, misplaced, wrongly sized or garbled key fails the read in both languages, and so does a value that the models cannot run on. The model bench writes a full fit, and the loop bench writes a local one that holds only the keys marked local, because its model runs only the step response at the lock code.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Local
     - Meaning
   * - corner
     - 1 word
     - yes
     - tt, ss or ff
   * - kind
     - 1 word
     - yes
     - full or local
   * - lock_coarse, lock_fine
     - 1 integer each
     - yes
     - code of one period at 4.0 GHz
   * - fine_codes
     - 3 to 12 rising integers
     - yes
     - fine codes measured at lock_coarse, from 0 to 32, holding lock_fine and a code next to it
   * - fine_ps
     - one number a fine code
     - yes
     - line delay in ps at lock_coarse and each fine code
   * - coarse_ps
     - 32 numbers
     - no
     - delay at fine 0 of coarse 0 to 31 under a running clock
   * - fine_range_ps
     - 32 numbers
     - no
     - delay at fine 32 less delay at fine 0, each coarse code
   * - thresholds_ps
     - 16 numbers
     - yes
     - tap4 lead in ps at which each arbiter turns to 1, at the 4.0 GHz lock code
   * - cal_rates_ghz
     - 2.5 3.2 4.0
     - no
     - rates of the calibration counts
   * - cal_counts
     - 3 numbers
     - no
     - zero-point count at each rate's lock code, at that rate
   * - cal_count
     - 1 number
     - yes
     - zero-point count at the 4.0 GHz lock code
   * - relock_coarse, relock_fine
     - 1 integer each
     - no
     - code of one period at 2.5 GHz
   * - drift_temps_c
     - 1 or 2 numbers
     - no
     - the corner's temperature less and plus 40 C, those within -40 to 125 C (tt: -15 and 65, ss: 85, ff: 0)
   * - drift_ps
     - one number a temperature
     - no
     - delay at the 2.5 GHz lock code at each temperature less its delay at the corner's, in ps, signed and never 0

coarse_ps at lock_coarse and the first value of fine_ps are the same reading, and the read refuses them if they differ by more than 0.01 ps. Every threshold must lie within a quarter period at 4.0 GHz (62.5 ps) and every count within 0 to 16.

Line model
----------

At lock_coarse the delay is the piecewise-linear curve through fine_codes and fine_ps. At any other coarse code c the curve's shape is scaled to that code's own range::

   delay(c, f) = coarse_ps[c] + (curve(f) - curve(0)) * fine_range_ps[c] / (curve(32) - curve(0))

A carry is therefore what the table says, and a drift adds to every code's delay. The local fine unit is the slope of the one-unit segment at lock_fine (upward where lock_fine + 1 was measured), and it sets counts_per_unit and the loop gain. A handover is judged in the mean unit of the code that it lands on, fine_range_ps of that code over 32.

Calibration by rate
-------------------

The detector model calibrates on the count of its own rate, interpolated linearly in period between the three measured rates and held at the nearest one outside them. A local fit calibrates on cal_count.

The model bench takes the thresholds and all three counts from one arbiter deck. The 4.0 GHz count is the mean latch count of the two cal cycles ahead of the threshold sweep, so cal_count and the 4.0 GHz value of cal_counts are the same reading. After the sweep the deck calibrates at 3.2 GHz and then at 2.5 GHz, each at its own code and period, and each count is the mean latch count of two cycles after two and one settling cycles. The arbiter bench still reads its counts from the flops, once in eight cycles.

Checks
------

The line model takes the controller's STEP register and counts as an error:

* a code out of range, or a fine code that is not a thermometer code
* a step that moves the line against its direction
* a handover (coarse and fine moving in opposite directions) that moves the line against the commanded move, or more than 2 fine units away from it, where the commanded move is the fine change plus STEP units for each coarse code

The detector model counts a count outside 0 to 16, a threshold outside the lead range and a calibration count outside 0 to 16. The model bench sums both into code_errors, whose project row allows none.

Model bench runs
----------------

The model bench runs, on the fit that it has just measured:

* a cold start from reset every 0.1 GHz from 2.5 to 4.0 GHz
* a relock at 2.5 GHz from every drift in drift_ps, each with its own sign (a positive drift makes the line longer), where a missing or zero drift is an error
* two cold starts at 4.0 GHz with the line moved so that delay(0,0) is 251.0 and 252.0 ps, which must end with the range failure in STATUS and no lock

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cold_lock_ns, cold_lock_4g_ns
     - time to lock at one period from reset at 2.5 and 4.0 GHz
   * - relock_ns
     - worst relock time over the drifts
   * - rate_sweep_failures
     - cold starts of the sweep that miss lock at one period within 1 us
   * - loop_bw_mhz, counts_per_unit, loop_gain
     - small-signal loop at 4.0 GHz on the local fine unit
   * - code_errors
     - errors of the line and detector models over the cold starts and relocks
   * - range_failures_reported
     - starts past one period that end with the range failure and no lock

Test fits
---------

``tests/cases/fit_tt.txt``, ``fit_ss.txt`` and ``fit_ff.txt`` are the controller testbench's corners. ``python3 -m pitch_skew.model cases RUN_FOLDERS --run "the sign-off run of commit X"`` copies the fits of a run's model bench into them, with a header that names the run. The fits in place now come from the model bench of commit 6d9f35c, run through ``signoff sim`` at each corner, and their header names that run. ``tests/cases/interim_fits.py`` wrote the fits used before the model bench measured its own table, from the line, arbiter and model benches of the sign-off run of commit 264969c, and it still writes the deliberate bad fit from the tt fit of that run. ``tests/cases/fit_bad_carry.txt`` is a deliberate bad fit whose coarse 15 to 16 step shortens the line by 52 ps, on which the model bench must fail.
