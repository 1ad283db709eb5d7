Loss of lock set by acquisition slews
=====================================

The sticky loss-of-lock flag was set after a clean lock in 15 of 48 cold starts of a closed-loop controller bench and after every relock at tt and ff, although the loop locked and held (design review, row M10).

Cause
-----

Loss of lock counted 8 saturated counts in a row from the first tracking update on. The slews of fine acquisition after the search and of a relock after standby are saturated counts by design, and a relock across 18 ps of drift at ff takes more than 8 of them.

Fix
---

Loss of lock is now armed at the first lock of a start or a wake and disarmed at every start and standby. Once armed, 8 saturated counts, a count outside the window in 3 of the last 8 updates, or a fine code saturated at either end of the coarse range set it. A STATUS write, a STATUS read with the new read strobe reg_re, the next lock and a start clear it. In the controller testbench every clean cold start and both relocks read loss of lock 0, and 8 saturated counts after a lock, 3 outliers in 8 updates and a saturation at coarse 31 after a lock set it.
