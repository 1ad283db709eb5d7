Silent tracking past one period at coarse 0
===========================================

On the ss fit of the circuits of commit 4ca62ff, a line moved so that delay(0,0) was 251.2 or 252.2 ps at 4.0 GHz read counts of 10 and 9 at coarse 0, above the search's mid count. No probe ran, the search kept coarse 0, and the loop tracked at coarse 0 and fine 0 without ever locking and without any flag. At 252.2 ps the hand-set line read a count of 0 at coarse 0 and locked at two periods.

Cause
-----

The ss detector puts its zero point past one period, so the mid count of 8 that the search uses lies about 1 ps past one period. A line that starts just past one period then reads tap leading at coarse 0, and tracking asks for a shorter line than coarse 0 and fine 0 can give. The carry below fine 0 at coarse 0 only set the loss-of-lock flag, and tracking went on.

Fix
---

Two counts in a row that were sampled at coarse 0 and fine 0 and lie below ZERO now set range failed (STATUS[4], which also reports a failed search), clear `locked`, gate the line and stop the controller. On the tt, ss and ff fits and on two hand-set threshold instances (seeds 1 and 1103), every cold start at 251.0 and 252.0 ps reports range failed or locks at one period where the fit puts its calibrated target, except the hand-set seed 1 at 252.0 ps.

That case cannot be decided. Every threshold of seed 1 lies less than 2 ps past one period, so coarse 0 reads 0, as a line below the tap-leading band does, and the counts at every code are those of the same line one period shorter. It stays in the controller testbench as a listed miss. The tt and ff fits of the sign-off run of commit 264969c behave the same at 252.0 ps. Only the line's margin at coarse 0 prevents it.
