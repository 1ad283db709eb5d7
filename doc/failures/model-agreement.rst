Model against transistors on the phase step
===========================================

The loop bench starts the transistor loop one phase step from the code where the count meets the calibrated ZERO, runs the real-number model from the same preset and fit, and compares the areas of the two responses above their own final values. A loop gain twice as high halves that area, so the figure moves by 50 to 100% for a factor of 2.

The first attempt, on placeholder fits with thresholds drawn to match the detector gain, gave 53% at tt, because the placeholder count at the preset was one count off the transistors' and the model stepped two updates later. The second attempt, on fits measured at each corner by the same bench, gave 8% at tt and 17% at ss, but 120% at ff, and 158% at tt with the arbiter bank's wire loads doubled. At ff both responses take their first step in update 3, but the model takes a second step at update 15, because its zero point lies about half a fine unit (0.26 ps) from the transistors'. The thresholds are measured on a 1 ps grid of tap4 leads, and the fine unit at ff is 0.52 ps, so the grid is too coarse to place the zero point within a unit. A finer grid near the zero point needs sub-picosecond breakpoints in the stimulus, which stopped the arbiter deck with "timestep too small" before (see the note on the arbiter's PWL breakpoints), or a second run around the zero found by the first. Neither has been tried yet.

The third attempt measured the thresholds on a finer grid near the zero point, with tap4 leads 0.5 ps apart from -4 to +1 ps. A half-picosecond shift is put into the source's edge time (21 ps instead of 20), so that every breakpoint stays on a whole picosecond. It was run in a development copy at tt, ss and ff on the circuits of commit 4ca62ff. The agreement is 8.3% at tt, 19.0% at ss and 25.6% at ff, against 8.3%, 16.7% and 119.8% before. At ff the model now takes one step, in update 3 as the transistors do. What is left is the size of that step: the transistors' fine unit near fine 24 moves tap4 by 0.39 ps, while the fit's mean unit over fine 18 to 22 is 0.52 ps, because with 1-fin keepers the fine units are unequal (see the note on the fine unit's DNL). A fit that measures the unit at the codes the loop crosses, or a model of alternating units, is the next step. A first run of this attempt used a controller build older than the preset change of the co-simulation wrapper, so its transistor loop held the reset ZERO, and it was discarded. The finer grid is not in the committed benches.

Integrator-state comparison
---------------------------

The area comparison let a model with half the loop gain score 12.5% at ff, so it was replaced (design review row M7). The figure now follows the integrator state, fine plus the accumulator's fraction, over the first 8 tracking updates after a phase step of about half the detector's linear range, with the transistors' states read from the co-simulation's own log. It is the summed difference of the two state sequences in percent of the shorter of their travels from the common preset. On the recorded fits of every corner, the model at shift 4 or 6 scores 63 to 133% against itself at shift 5.

In the first runs of this comparison, with the DLL on its supply network (development runs r2_tt, r2_ss and r2_ff, schematic, circuits of this branch), the figure was 22.9% at tt, 111.4% at ss and 37.0% at ff. In every case the transistors' first counts lay below the model's (11 against 12 at tt, 10 against 15 at ss, 10 against 10 and then 5 against 10 at ff), because the model's line was shorter than the transistors' at the step's start code by 0.87, 2.27 and 0.85 ps. Two causes add up there. The fit's line is the straight line through the fine codes two units either side of one period, and the phase step starts one to three units outside that segment. The line bench also measures on an ideal supply, while the loop's grid and package drop the rail by about 1.3 mV, which lengthens the line by about 0.7 ps at tt and ff (the same fine codes gave 0.7 ps less error in the sign-off run of commit acbcdb9, on an ideal supply). With the fit's line moved by that offset at the start code, and nothing else changed, the same transistor runs give 11.3%, 18.2% and 5.4%. A fit measured on the supply network, with the delay of every fine code the step crosses, is what is left to do.
