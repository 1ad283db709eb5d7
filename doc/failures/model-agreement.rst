Model against transistors on the phase step
===========================================

The loop bench starts the transistor loop one phase step from the code where the count meets the calibrated ZERO, runs the real-number model from the same preset and fit, and compares the areas of the two responses above their own final values. A loop gain twice as high halves that area, so the figure moves by 50 to 100% for a factor of 2.

The first attempt, on placeholder fits with thresholds drawn to match the detector gain, gave 53% at tt, because the placeholder count at the preset was one count off the transistors' and the model stepped two updates later. The second attempt, on fits measured at each corner by the same bench, gave 8% at tt and 17% at ss, but 120% at ff, and 158% at tt with the arbiter bank's wire loads doubled. At ff both responses take their first step in update 3, but the model takes a second step at update 15, because its zero point lies about half a fine unit (0.26 ps) from the transistors'. The thresholds are measured on a 1 ps grid of tap4 leads, and the fine unit at ff is 0.52 ps, so the grid is too coarse to place the zero point within a unit. A finer grid near the zero point needs sub-picosecond breakpoints in the stimulus, which stopped the arbiter deck with "timestep too small" before (see the note on the arbiter's PWL breakpoints), or a second run around the zero found by the first. Neither has been tried yet.
