Corner start below fine 0
=========================

On the tt fit of the clean-clone sign-off run of commit 264969c, the controller testbench's track-only starts 3 and 5 units either side of the lock code failed with "coarse moved while locked". The lock code there is coarse 6 fine 3, so a start 5 units below asked for fine -2, which the FINE register stores as 32. The target at ZERO 8.0 also lies below fine 3, so every start handed over to coarse 5 before it locked, and the hold compared coarse with the lock code instead of the code it had locked at.

Fix
---

A start that leaves the fine range now begins at the same delay one coarse code over, and the hold checks that coarse stays at the code where the loop locked. All 12 corner starts pass on those fits and on the fits in tests/cases.
