Phase spacing moves with the fine code at ss
============================================

Design review R5 asks that four consecutive fine codes around the lock code move no adjacent phase spacing by 0.1 ps or more. Without mismatch the spacing bench reads 0.078 ps at tt and 0.056 ps at ff, but 0.118 ps at ss over fine 11 to 14 at the lock code 3/13 (runs ln_spacing4_tt, ln_spacing4_ff and ln_spacing4_ss, schematic). The first cut read 0.142 ps at ss.

The move repeats every four units. In ln_spacing4_ss ph0 to ph90 shortens by 0.09 ps as unit 12 lands on the true rail of every cell A, and lengthens again by 0.09 ps with unit 13 on the complement rail, while the other spacings move by less than 0.07 ps. Segment 0 is also the shortest segment at ss (ph0 to ph90 is 0.60 ps short without mismatch).

Cause
-----

Every cell of the line is driven by a cell on the same codes, except the lead cell, which the input buffer drives. A unit on the rails of every cell A slows the edges that reach each cell B, and so the edge that cell B hands on to the next segment's cell A. Tap0 does not follow, because the lead cell's input edge comes from the input buffer and does not change with the code. Segment 0 therefore takes a smaller share of every A unit than segments 1 to 3.

A development run shows it. The spacing bench's nominal holds were run over fine 9 to 17 at 3/13 at ss, without mismatch, once on the built line and once with one more cell ahead of the lead cell, loaded like a segment's cell A on the same codes (development runs fm_A_ss and fm_B_ss, schematic, about 100 s of CPU each). The built line moved by 0.142 to 0.193 ps over every four codes, and the line with the added cell by 0.055 to 0.111 ps, 0.055 ps over fine 11 to 14 (fine 9 had not settled). The raw segment delays of the built line grew from 61.7 ps in segment 0 to 62.8 ps in segment 3 at fine 13, so tap0's sharper edge also makes segment 0 short.

Fix
---

The added cell ahead of the lead cell is a design fix, but it was not built. It turns segment 0 from 0.6 ps short into 1.0 ps long at ss, it adds one cell of power and about 30 ps of input delay at ss, which moves the detector's sampling edge against smp_en, and the arbiter bench's paths and the line bench's lead-share guesses would have to carry it. Without it the row spacing_fine_move fails at ss with 0.118 ps.
