Sampling delay chain of stacked devices
=======================================

The sampling clock's delay chain was four SLVT inverters of one fin at l=60n, a length that the kit does not give. Each 60 nm device was first replaced by three 20 nm devices in series. On a characterisation deck of the chain alone (input inverter, four stages, output inverter, 1.5 fF load, scratch runs not kept), that chain was about 55% slower than the 60 nm one, 104 ps against 66 ps from the input to ck_d at tt and 145 ps against 93 ps at ss, and its operating point failed at ff and -40 C with the supply held at 0.735 V.

Cause
-----

A 20 nm device carries more current for its length than a 60 nm one, so three in series are weaker than one long device, not equal to it. The operating point failure was not traced. A node between two off devices carries almost no current at ff and -40 C, which is why the benches ramp their supplies, and a three-high stack has two such nodes on either side.

Fix
---

Each stage is now a stack of two 20 nm devices on either side, and the first stage has two fins. On the same deck the chain's delay differs from the 60 nm chain by +1.5 ps at tt, -0.3 ps at ss and +2.8 ps at ff. With the new chain the arbiter bench gave sampling margins of 31.6, 43.3 and 27.7 ps and smp_en separations of 57.5, 78.5 and 43.4 ps at tt, ss and ff (runs dv_arb_tt, dv_arb_ss and dv_arb_ff, schematic).
