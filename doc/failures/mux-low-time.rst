Low-time memory of the detector mux
===================================

The 1-fin PMOS in the mux input stage, which delays the fall of the arbiter inputs, has not finished pulling its node up when the next edge arrives at ss and 4.0 GHz. The mux delay then depends on the low time before the edge, by about 0.3 ps of delay for each ps of longer low time. An arbiter bench that stepped the tap4 offset by moving whole pulses read 1.3 ps of extra skew on the first cycle after a 4 ps step, so a sweep that steps every cycle would have shifted every threshold. The bench now moves each fall of the tap4 source with the next rise, which keeps every low time at half a period.

The memory stays in the DLL. Calibration runs mux B's in1 path on tap0 and tracking runs its in0 path on tap4, so a difference between the low times of tap0 and tap4 becomes a static error that calibration cannot see.
