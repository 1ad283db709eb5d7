Second fine step inside the window at tt
========================================

With the anchor instance (seed 4217) on every transistor, the loop bench at tt locked, but the transistors and the model both took a second fine step, from 24 to 23, at update 11 of a 17-update run. That is inside the 8-update window (development run on the circuits and benches of commit e892cc3). The static error, which is the window's mean, came out at 1.90 ps against 1.80 ps after the step. The step itself counted as 0.58 ps of deterministic jitter, and the model agreement was 44.5% against at most 20%. With the arbiter-bank wire loads doubled, no second step came within the 13-update run, and the agreement was 5.1%.

Both responses are compared against the mean of their own window, and that mean straddles the step. The model's levels sit 0.3 ps above the transistors' at fine 24 and 0.6 ps above at fine 25. The fit's fine unit is 1.03 ps, taken from two codes around one period, but units 24 and 25 move tap4 by only 0.66 and 0.68 ps in the transistor run. The fine units are unequal by design (see the note Fine steps unequal by rail), and the mismatch on the 1-fin fine switches may add to that, which this run does not separate.

With the shared-stage detector mux and the binary coarse bank, the loop at tt did not settle within its run (development run build/lead_loop_tt on the circuits of commit 0aea2b4, schematic). The model settled in 4 updates and the run was 13 updates long, but the transistors took a second fine step (12 to 13) at update 9, and the lock flag was low for the first two updates of the window, so no static error or jitter was printed and lock_corners missed. The tap error at the end of the run was -0.13 ps. With the arbiter-bank wire loads doubled the same run locked, with 0.49 ps of static error.

Fix
---

The run now holds five updates after the model's window instead of one, so that the transistors' last fine step comes before the window. That costs about 4 updates (8 ns, about 210 s of ngspice CPU) a loop run. The run is still sized from the model's first settling and not from the integrator's time constant, which stays open as the loop-settling item of the pending list.
