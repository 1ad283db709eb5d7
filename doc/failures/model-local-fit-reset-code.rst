Line model error on the reset code of a local fit
=================================================

Every model run of the loop bench printed "line model: error: coarse 0 lies outside the local fit at coarse 5" and "the line model saw 1 bad codes", and the bench still passed. The loop bench fits the line model only at the lock code's coarse value (a local fit). Its step response starts as the transistor loop does: reset holds the codes at coarse 0, fine 0 with the line gated, and the register writes then move them to the preset. The line model checked every code change, so the reset code fell outside the local fit whenever the lock code was not at coarse 0 (tt and ff). At ss the lock code sat at coarse 0, and nothing was printed. The step response only logged the count of bad codes, so a check that fired gated nothing.

Fix
---

The line model passes over a code outside a local fit while the line is gated, because a gated line carries no edge, and it starts its step checks again from the first code that the running line takes. A code outside the local fit on a running line is still an error. The step response now fails when the line or detector model counts any bad code, so the loop bench stops instead of comparing against a response that broke its own checks.

Two short tests cover it: a track-only start on a local fit at coarse 5 counts no bad code, and a preset at coarse 6 on the same fit makes the step response fail. With the change, the loop bench's model runs at tt print no error (development run cs_loop_tt).
