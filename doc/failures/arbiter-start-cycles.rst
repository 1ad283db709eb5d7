Divider start-up samples in the first calibration group
========================================================

After the coarse bank with binary carries was merged, the arbiter bench at tt stopped with "the sample of cal_c0 falls in its first cycle" (development run m0_arb_tt, schematic). The bench leaves its first 3 input cycles unmeasured, because the divider's first samples come at irregular cycles. In that run the sampling clock fired in cycles 2, 3 and 4 and then in every eighth cycle from 12, so cycle 3, the first of cal_c0, held a sample.

The start group now takes 5 cycles. The start-up samples then fall in it, and the regular samples fall in the last cycle of each 8-cycle group. With that change the bench runs through at tt and ff (runs m1_arb_tt and m1_arb_ff).
