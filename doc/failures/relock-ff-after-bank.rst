Relock at ff after the coarse bank change
=========================================

With the coarse bank of bits 0 to 3 on one plate per fin and bit 4 on 5 fins, the model bench at ff relocks in 126.4 ns after the measured drift of +18.26 ps, against the specification's 120 ns (run bank_after1_model_ff, model fitted on the schematic). The sign-off run of commit 464237e relocked there in 116.8 ns after +18.1 ps. The relock after -18.26 ps takes 100.8 ns, and tt and ss relock in 65.6 and 56.0 ns (runs bank_after1_model_tt and bank_after1_model_ss). Every other model row is met at every corner in those runs.

Cause
-----

Not traced. The relock after +18.26 ps starts from the 2.5 GHz lock code near coarse 28 and ends at coarse 27 fine 6, so it crosses the 27 to 28 carry with the controller's fixed STEP of 20 units. In the new fit that carry is 19.2 units, and bit 4 measured at the lock code comes out at 16.3 times bit 0, against a coarse step of 20.1 units in the fit's fine unit of 0.519 ps. The ff relock already had 3 ns of margin, so a few more updates across that handover are enough to miss.

Fix
---

The relock is slew-limited at ff: after the blanking, the controller slews 2 units (1.04 ps) an update across the 18 ps of drift, then takes back one step and settles on its proportional path. The slew step is now 4 units (GAIN reset 0x45), which keeps S x unit under twice the detector's linear range at every corner (3.3, 5.5 and 1.9 ps at tt, ss and ff against 4.6, 10.6 and 3.6 ps). On the same fits the model then relocks in 56.0, 56.0 and 100.8 ns at tt, ss and ff, and every other model row is still met (model figures of the fits of runs bank_after1_model_tt, _ss and _ff, with the GAIN register written to 0x45). The controller testbench passes with it, and its case of a relock after -15 ps of drift, a listed miss at 40 updates, now passes. The shorter blanking and the drift measured at the 2.5 GHz lock code are still open.
