Model agreement with doubled bank wire loads
============================================

With the arbiter bank's wire loads doubled, the loop bench at tt gives a model error of 24.1% on the phase-step response, against at most 20% (run s15_loop_tt_w2 on the circuits of commit e2b1d35, schematic). At the estimated loads the same bench gives 8.1% (run s15_loop_tt). Only the static error is a row of the doubled-load study, so the figure is reported and gates nothing.

Cause
-----

The wider offset ladder at doubled loads puts the phase step 3.37 ps from the zero point, where the loop bench's fit reads a count of 3. The step lands 0.34 ps past the fitted threshold at -2.94 ps, but in the closed loop that arbiter has not turned yet. The transistors read 2 for the first four updates while the model reads 3, so the model's integrator moves 0.19 of a code an update where the transistors move 0.25.

Fix
---

None. That threshold lies outside the fit's fine grid, where its leads are 0.5 ps or more apart, and a step that lands within half a picosecond of such a threshold can read one count apart in the model and on the transistors.
