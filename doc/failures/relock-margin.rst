Relock without margin at 2.5 GHz
================================

On the recorded fits of the clean-clone sign-off run of commit 264969c, with the drift at the 4.0 GHz lock code scaled to the 2.5 GHz lock code, the model relocked at tt in 100.8 ns after -11.38 ps and at ff in 110.4 ns after -17.78 ps (model, controller before this change). The architecture's relock budget keeps 25% margin on the specification's 120 ns, which is 90 ns. The tt case is a sign that the temperature allows. The ff case is not, because ff already sits at -40 C, but it shows how little margin a drift of 36 fine units leaves.

Cause
-----

After the release the controller blanked 4 updates and then slewed 4 units an update. At tt the slew ended at the edge of the linear range after three steps, and the proportional path at shift 5 then moved about 0.4 units an update over the last 4 units. At ff the drift takes 10 slews of 4 units.

Fix
---

Three changes, each inside the existing rules. The blanking is 2 updates, and the first tracking sample is still taken 1.5 updates after the line is enabled. Until the first lock after a wake, tracking runs at the GAIN shift less 2, a gain per update of 0.21 to 0.49 on these fits. After four slews in a row the slew step doubles to 8 units, still under twice the detector's linear range at every corner, and the take-back returns the step that was taken. On the same fits the model now relocks in 49.6 and 59.2 ns at tt (+11.38 and -11.38 ps), 49.6 ns at ss (-5.62 ps) and 62.4 ns at ff (+17.78 ps), and in 43.2 and 72.0 ns in the signs that the temperature does not allow. The steady shift of 5 and its bandwidth are unchanged. The drift is still the 4.0 GHz figure scaled to the 2.5 GHz lock code, until a drift measured at 2.5 GHz replaces it.
