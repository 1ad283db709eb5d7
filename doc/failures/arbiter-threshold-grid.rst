Detector thresholds on a 1 ps grid
==================================

The model's detector counts the arbiters whose threshold lies below the tap4 lead, so the 16 thresholds of the fixed-seed instance at the 4.0 GHz lock code set how the model's count moves with each fine step. They were measured on tap4 leads 1 ps apart, coarser than the fine unit at the lock code (0.9, 1.4 and 0.4 to 0.5 ps at tt, ss and ff). A threshold measured that way can only be placed within half a picosecond, and arbiters whose thresholds lie within one picosecond of each other come out on one value.

.. list-table:: Thresholds sharing one value, model bench, sign-off run of commit 264969c (schematic)
   :header-rows: 1

   * - Corner
     - Largest group on one value
     - Zero count
   * - tt
     - 4 at -0.04 ps and 4 at +0.97 ps
     - 3
   * - ss
     - 4 at +0.10 ps
     - 6
   * - ff
     - 6 at +0.79 ps and 5 at +1.78 ps
     - 3

At ff one fine step of the model could therefore move the count by up to six, where the transistors' count moves by two or three.

Cause
-----

A finer grid needs tap4 source edges between whole picoseconds, and a breakpoint on a half picosecond stopped the arbiter deck with "timestep too small" (see the note on the half-picosecond step in the arbiter sweep). The grid was kept at whole picoseconds for that reason.

Fix
---

Within two fine units of the zero point the leads lie a quarter of the lock code's fine unit apart or closer (the step is rounded down to 0.025 ps). From there to 3 ps the leads lie 0.5 ps apart, and beyond that the 1 ps grid stays, sparser towards the ends. A lead between whole picoseconds keeps every breakpoint on a whole picosecond. The ramp starts on the picosecond before the edge, and two inner breakpoints, one picosecond after the start and one before the end, take the levels of the ramp moved by the fraction. The slope between them is the ramp's own, so the midpoint of the edge moves by the fraction alone. Where the zero point falls within one unit of the fine region's edge, the deck runs again with the grid centred on it.

.. list-table:: Threshold deck at the 4.0 GHz lock code, development runs meas_fit_tt_full, meas_fit_ss_full and meas_fit_ff_full (schematic, first grid without the 0.5 ps band)
   :header-rows: 1

   * - Corner
     - Fine unit at lock
     - Step
     - Leads
     - Largest group on one value
     - ngspice CPU
   * - tt
     - 0.92 ps
     - 0.225 ps
     - 33, against 19
     - 3 at +2.99 ps (1 ps grid), 2 within the fine region
     - 247 s, against 153 s
   * - ss
     - 1.45 ps
     - 0.35 ps
     - 31
     - 3 at +4.18 ps (1 ps grid), 2 within the fine region
     - 257 s, against 157 s
   * - ff
     - 0.40 ps
     - 0.1 ps
     - 37
     - 5 at +1.78 ps (1 ps grid), 1 within the fine region
     - 286 s, against 132 s

The five ff thresholds near +1.78 ps lie where the count nears saturation, outside two units of the zero point, so the 0.5 ps band up to 3 ps was added after these runs.

.. list-table:: With the 0.5 ps band, development runs meas_fit_tt_full, meas_fit_ss_full and meas_fit_ff_full on commit 76a287e (schematic)
   :header-rows: 1

   * - Corner
     - Step
     - Leads
     - Largest group on one value
     - ngspice CPU
   * - tt
     - 0.225 ps
     - 35
     - 2
     - 239 s
   * - ss
     - 0.425 ps (fine unit 1.79 ps)
     - 29
     - 2
     - 174 s
   * - ff
     - 0.1 ps
     - 41
     - 3 at +2.03 ps (0.5 ps band)
     - 255 s

The deck runs one 4.0 GHz cycle a lead, so it costs about 20 to 120 s more CPU than the 1 ps grid, depending on the corner's unit and the machine's load.
