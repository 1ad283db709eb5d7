Released plates settle over many cycles
=======================================

At the operating point every released plate of a high rail sits at vss. Under a running clock the plates then take about 25 cycles to reach their running level, and the line at code 0 at ss read 209.5 ps on the first measured edge against 226.0 ps settled. The first pulse after the operating point also died in the last segment, so edges counted from the start of the run no longer matched from tap to tap. Every running-clock measurement now follows each edge from node to node and starts with settling cycles (12 before the code-0 row, 6 before the model's figures). A large release during a run moves the line by a few picoseconds over the next cycles as well, which is part of the handover hit.
