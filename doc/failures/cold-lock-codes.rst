Lock-code pulses at slow and cold
=================================

At the slow-cold crossing (ss, -40 C, 0.665 V) the arbiter bench stopped in its lock-code run, the single-pulse line run that finds the 4.0 GHz code before the detector is measured. ngspice gave "timestep too small" at 89 ps, on the first clock fall, with the trouble reported on a fine code source. That run still took a 1 ps step on a 1 ps grid of breakpoints, while the line bench's own single-pulse runs, which take 2 ps on a 2 ps grid, ran through at the same crossing. The cause inside the simulator was not found.

The lock-code runs now use the line bench's pulse step and grid. At the crossing the arbiter bench then ran to its end and met every row, and at tt it found the same lock code (6/6) and the same figures within 0.1 ps as the sign-off run of commit 4ca62ff.
