Calibration at ff below 3.2 GHz
===============================

With the calibration count taken by rate, the model's cold starts at ff failed from 2.5 to 3.1 GHz, seven of the sixteen rates of the rate sweep. The arbiter bench of the sign-off run of commit 264969c reads a zero-point count of 2, 3 and 3 at ff at the lock codes of 2.5, 3.2 and 4.0 GHz. The model interpolates the count linearly in period between those rates, so every rate under 3.2 GHz calibrates on an average below 3. The controller then stops with calibration failed, because a count outside 3 to 13 means that the detector cannot resolve. The earlier model calibrated every rate on the 4.0 GHz count of 3 and never saw it. The ff relock, which starts from a cold lock at 2.5 GHz, failed with it.

No fix is made in the model, which now calibrates as the transistors do. The count of the fixed instance sits on the lower bound of the window because the skew between the two detector muxes is wide against the arbiter spread, which the pending list carries under the zero point. The model bench's cold_lock_ns, relock_ns and rate_sweep_failures at ff stay failed until the count at 2.5 GHz rises to 3 or more.
