Second fine step inside the window at tt
========================================

With the anchor instance (seed 4217) on every transistor, the loop bench at tt locked, but the transistors and the model both took a second fine step, from 24 to 23, at update 11 of a 17-update run. That is inside the 8-update window (development run on the circuits and benches of commit e892cc3). The static error, which is the window's mean, came out at 1.90 ps against 1.80 ps after the step. The step itself counted as 0.58 ps of deterministic jitter, and the model agreement was 44.5% against at most 20%. With the arbiter-bank wire loads doubled, no second step came within the 13-update run, and the agreement was 5.1%.

Both responses are compared against the mean of their own window, and that mean straddles the step. The model's levels sit 0.3 ps above the transistors' at fine 24 and 0.6 ps above at fine 25. The fit's fine unit is 1.03 ps, taken from two codes around one period, but units 24 and 25 move tap4 by only 0.66 and 0.68 ps in the transistor run. The fine units are unequal by design (see the note Fine steps unequal by rail), and the mismatch on the 1-fin fine switches may add to that, which this run does not separate.

Nothing is changed yet. The run is sized from the model's first settling and not from the integrator's time constant, which is the loop-settling item of the pending list. A fit that measures the unit at the codes the loop crosses, or a run long enough for the window to follow the second step, would close this.
