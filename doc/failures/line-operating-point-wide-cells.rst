Operating point of the line with 20-fin cells
=============================================

With the delay cells at five times the first cut, the line and spacing decks (DC supplies, clock high at the start) found no operating point at ff and -40 C for any seed, and at tt for the spacing bench's seeds flint and 5209. ngspice reported singular matrices at the spare-load devices of the detector muxes during gmin stepping, then failed source stepping, with "trouble with node xinbuf.ck_b". The run of the spacing bench at tt (development run ln_spacing3_tt) stopped at seed flint for this reason.

Cause
-----

The failure follows the cell's size and not any one device group. The same deck converges with every fin of the cell divided by five, and it does not converge with the rail inverters, keepers, coarse switches or fine switches alone brought back to the first cut. Options that only steer the Newton iteration (.nodeset on every rail, itl1, gminsteps, srcsteps, rshunt, gmin, the SPARSE solver) did not help. An .ic on every rail helped everywhere but at ff for the seeds ember and 4001.

Fix
---

The line and spacing decks ramp vdd, vdd_line and line_en from zero over 50 ps, as the arbiter and loop decks already do, so the transient starts from a trivial operating point. The line bench's code sources hold every load in while the supplies ramp and switch to the first code at 150 ps, so each plate starts at vss under its rail, as it did at a DC operating point. Without that, the floating plates charged up with the ramp, and switching them in pulled the rail through mid-supply and read as a second edge in the probe. Single-pulse runs start their first code at 400 ps, after the line has settled at the clock's high level (it takes up to about 300 ps at ss). With these changes every one of the 30 seeds ran at tt, ss and ff (runs ln_spacing4_tt, ln_spacing4_ss and ln_spacing4_ff).
