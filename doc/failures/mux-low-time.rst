Low-time memory of the detector mux
===================================

The 1-fin PMOS in the mux input stage, which delays the fall of the arbiter inputs, has not finished pulling its node up when the next edge arrives at ss and 4.0 GHz. The mux delay then depends on the low time before the edge, by about 0.3 ps of delay for each ps of longer low time. An arbiter bench that stepped the tap4 offset by moving whole pulses read 1.3 ps of extra skew on the first cycle after a 4 ps step, so a sweep that steps every cycle would have shifted every threshold. The bench now moves each fall of the tap4 source with the next rise, which keeps every low time at half a period.

In the shared-stage mux the weak PMOS drives the output driver's gates directly, without a pass gate in between. Its node comes within 5.6 mV of vdd before the next input rise at ss and 4.0 GHz, and within 0.1 mV at tt and ff (mux-pair deck of the arbiter bench runs build/c_arb_tt, build/c_arb_ss and build/c_arb_ff, schematic), so it has settled before each edge.
