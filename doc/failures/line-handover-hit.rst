Phase hit of a coarse handover
==============================

The line bench runs a coarse handover at the 4.0 GHz search code under a running clock: coarse up one with fine down by the coarse step in units, then back, twice, with each switch a quarter period later in the clock than the one before. The steady phase after a switch moves by less than 0.7 ps, but the edges in flight at the switch are hit. At ff the handover from 15/31 to 16/10 moved ph270 by up to 6.1 ps and tap4 by 24.5 ps on one edge. At ss the handover from 1/31 to 2/10 moved ph270 by up to 5.7 ps. At tt the handover from 6/31 to 7/10, which only adds bit 0 to the coarse code, moved it by 0.9 ps. How large the hit is depends on where the edge is in the line when the codes change. At ss the fine code lines also reach half swing 10 to 29 ps after the coarse bits, because each fine driver has a 1-fin output stage into 2 fF of route, but a 2-fin fine stage did not lower the worst hit in a trial at ss.

The hit is not repaired. The two ways open are to keep handovers out of the windows in which jitter counts, or to give released plates a defined level. The limit proposed for the bench's handover_jump_ps is 2.5 ps, which is the deterministic-jitter budget's 1.0 ps for code changes on edges in flight plus its 1.5 ps left unallocated under the 5 ps limit.
