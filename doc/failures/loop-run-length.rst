Loop run sized on the model alone
=================================

The transistor loop was first sized from the fitted model, which locks 8 to 9 tracking updates after a start 5 fine units long, so the uncalibrated phase got 20 updates. In the development run at tt the lock flag rose only in the 14th tracking update, one update into the 8-update window, so the bench gave no uncalibrated static error there. The slew lands on the first code whose count is no longer saturated, which on transistors was 1.6 ps from lock at tt, and the integrator needed three more updates before the count stayed within the lock window for the 4-update hold. The uncalibrated phase now has 23 updates, which leaves 2 updates of margin on the latest lock seen at tt, ss and ff.
