Phase buffers on the complement rail
====================================

The tapered phase buffer first had three inverting stages, so it took its input from the complement rail of each tap to keep the phase in step with the true rail. On the spacing bench at tt (run ln_spacing_tt, schematic, 30 seeds, lock code 8/8) the random part was within budget, but the spacings without mismatch were off by +1.39, +0.80, +0.55 and -2.74 ps (ph0 to ph90 first), and four fine codes moved one spacing by 0.52 ps against the project's 0.1 ps. The figure was 6.69 ps, with ph270 to ph0 worst (mean -2.64 ps, sigma 1.35 ps).

Cause
-----

The detector and the spacing's referral to lock read the true rails, while the phases came from the complement rails, so every spacing took up the skew between the two rails of its taps. That skew is set by the cells' keepers and decays from cell to cell, and tap0 starts from the skew of lin_t and lin_c in the input buffer. The errors fell along the line by a factor of about 0.6 a segment, which fits a skew that starts at tap0 and decays from cell to cell. The skew also moves with the fine units, because a unit on one rail of cell A skews the inputs of every cell B but not of the lead cell, which the input buffer drives.

Fix
---

The buffer has four stages (16/16, 24/20, 48/40 and 96/84 fins, fan-outs 1.4, 2, 2 and 3.7) and takes the true rail of its tap, as the first cut did. The fourth stage adds about 8 fF a buffer of switched capacitance.
