Coarse handover against a fixed STEP
====================================

The controller handed over between coarse codes with a fixed STEP of 20 fine units. On the ss fit of the circuits of commit 4ca62ff the search stopped at coarse 7 at 2.5 GHz, and the first handover down, from coarse 7 fine 0 to coarse 6 fine 19, lengthened the line by 0.90 ps on a step that should have shortened it. The controller testbench kept that cold start as a listed miss. The line bench of the clean-clone sign-off run of commit 264969c puts the carries at 18.8 to 22.7 units, each in the fine unit of its own code, so one constant cannot hold every handover within 2 units at every corner.

Cause
-----

The search only read signs at fine 0 of each code and never measured a delay, so the controller had no figure for the carry at the lock code. A STEP that differs from the carry leaves a phase jump of the difference at every handover.

Fix
---

After the search has chosen coarse c, the controller tests coarse c - 1 at fine 32. When that reads input leading, the lock lies in both codes, and the controller bisects fine for the sign change at c - 1 and at c and writes the difference to STEP. Otherwise STEP keeps its reset value, now 21, the line bench's mean carry. The controller testbench measures 24 units on the hand-set line, whose carry is 24, and 17, 18 and 21 on the tt, ss and ff fits at 2.5 GHz, each the fit's own carry there. The ss cold start at 2.5 GHz now passes. The testbench and the hand-set model count a handover that moves the line the wrong way or more than 2 units off as an error.

The new check found that the search's own moves looked like handovers. The return from the probe, coarse 0 fine 16 to coarse 1 fine 0, moved coarse and fine in opposite directions, and the hand-set model saw it 3 units off. Every search move to another coarse code now keeps fine for one update and sets it in the next.

The model script required every run of a fit to end with the same STEP register. With a measured step it differs from rate to rate, so the script now requires one GAIN register and reports the STEP of the 2.5 GHz cold start.
