Phase spacing moves with the fine code at ss
============================================

Design review R5 asks that four consecutive fine codes around the lock code move no adjacent phase spacing by 0.1 ps or more. Without mismatch the spacing bench reads 0.066 ps at tt (lock code 6/1), but 0.142 ps at ss (lock code 0/14, fine 14 to 17).

The move is not noise of the time step. Codes 12 to 16 at ss, simulated again with a 1 ps step, read within 0.012 ps of the 2 ps run and moved by 0.134 ps. The move repeats every four units, so it follows where a unit sits. In the 1 ps run ph0 to ph90 moves by -0.11, +0.07, +0.06 and -0.05 ps as a unit lands on cell A's true rail, cell A's complement rail, cell B's true rail and cell B's complement rail, while the other spacings move by up to 0.07 ps. Every unit loads the same place in all four segments, so the segments' shares of a unit differ by about a third of the 0.32 ps that each segment should take at ss. Segment 0 differs from the others at its input, which the lead cell drives, and at tap0, which carries the detector's mux input and route, so the boundary of the line at tap0 is the first place to look. The cause was not traced further and no circuit was changed.

The row spacing_fine_move fails at ss with this figure.
