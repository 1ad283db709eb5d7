Zero count of the fixed seed on the shared-stage mux
====================================================

With both detector inputs on tap0, the count depends on the skew between the two muxes and on the arbiters' own offsets. Calibration takes both away, but the count must land within 3 to 13. On the rebuilt mux the fixed seed read 1 at the 4.0 GHz lock code at tt and 2 at ss with a 1-fin SLVT NMOS in the shared stage, and 3, 3 and 2 at the lock codes of 4.0, 3.2 and 2.5 GHz at tt, 3 at every rate at ss and 2 at every rate at ff with 3 fins (arbiter bench runs build/c_arb_tt, build/c_arb_ss and build/c_arb_ff, schematic). The model bench at tt still calibrates on a count of 3 and locks (build/c_model_tt). The count no longer moves with the code at ss, where the old mux read 12 at the 4.0 GHz lock code and 15 at coarse 31.

In calibration, fan_b rose 0.68 ps after fan_a at tt for the fixed seed. Over the 8 named seeds the skew between the muxes spreads with a sigma of 3.5 ps with the 1-fin NMOS and 2.1 ps with 3 fins (mux-pair deck of those runs at tt, schematic), against 1.0 ps at tt and 2.0 ps at ss for the old mux (development runs of the same deck). With the 1-fin NMOS, zeroing every offset but those of the shared stage kept most of it. The shared stage switches on the tap edge as it arrives through the pass gate, so a threshold offset of its NMOS becomes a delay of about the offset divided by the slope of that edge. The ember seed, whose NMOS draw in mux B is 3.3 sigma, gives -4.3 ps.

This is not fixed. A larger shared stage lowers the spread, but it loads every tap of the line further (see the failure note on the tap load of the shared-stage mux).
