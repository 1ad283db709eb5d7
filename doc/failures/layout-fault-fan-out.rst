Layout fault on a fan-out route
===============================

The first choice for the planted layout fault was a fan-out route load connected to the other fan-out net, so that fan_a carries 5 fF of route and fan_b none. That slip moves the mux output edge by 3.1 ps a fF at tt, 5.2 ps at ss and 1.8 ps at ff (development run s15_wire_sens on the circuits of commit e2b1d35, single cells driven by ideal 32 ps ramps, schematic), so it would move every arbiter threshold by about 15 ps at tt. The arbiter bench then stops instead of reading a zero count out of range, and a stopped bench is no catch.

Cause
-----

The bench's threshold sweep spans tap4 leads of about -8.5 to +9.6 ps, and an arbiter that does not turn within it is an error. The detector gain at the zero point also needs a zero count from 1 to 15. At tt the fixed seed's thresholds span -4.5 to +5.5 ps with the count at 6 (run s15_arb_tt), so a slip that moves every threshold up is read as a count of 1 or 2 only while it moves them by between about 2 and 4 ps. A slip that moves them down takes the lowest threshold below the sweep at about the same shift that takes the count past 13. At ss the thresholds reach +8.6 ps (model bench fit of the sign-off run of commit c3a7c19), so no uniform shift of the bank is read there as a count out of range.

Fix
---

The planted fault is a smaller slip of the same kind, the q route load of every arbiter connected to its side-a stack node (tests/faults/arbiter_q_route.patch). It moves the thresholds by 2.5 to 3 ps at tt, and the zero-point count reads 2 at tt and at ff (runs s15_fault_tt and s15_fault_ff on a clone of commit e2b1d35 with the patch applied, schematic). At ss the same slip leaves the count at 3 and moves one threshold past the top of the sweep, so the bench stops there (run s15_fault_ss).

The sweep has since been widened to 16 ps either side (see the note on the arbiter sweep under the layout fault at ss). A slip of the fan-out routes moves the thresholds by about 15 ps at tt and more at ss, which the wider sweep still does not cover at every corner, so the q route stays the planted slip.
