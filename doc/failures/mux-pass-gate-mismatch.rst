Pass-gate mismatch in the shared-stage mux
==========================================

With the select ahead of one shared stage, calibration and tracking differ only by the pass gate that is open. The first pass gates were RVT with 2 fins a device, and they left -0.59 ps at tt and -0.63 ps at ss for the fixed seed, against 0.5 ps for |mean| plus 3 sigma over 8 seeds (development runs of the mux-pair deck of the arbiter bench, schematic). Zeroing the offsets of every other mux device left the figure almost unchanged, while zeroing those of the pass gates alone brought it to 0.02 ps. The NMOS of the pass gate carried most of it, because the shared stage switches low on the rising edge, where the PMOS of the gate is barely on.

A pass gate passes the edge near mid-rail, where its overdrive is smallest, so a threshold offset moves its resistance by a large share. SLVT devices give more overdrive. On the anchor, birch and cobalt seeds at tt the spread (|mean| plus 3 sigma) was 0.42 ps with 4-fin LVT gates, 0.25 ps with 4-fin SLVT and 0.52 ps with 2-fin SLVT, and 1.06 ps with 1-fin SLVT. The mux keeps 2-fin SLVT gates, because every fin on a pass gate loads the taps of the line (see the failure note on the mux tap load).
