Arbiter sweep stopped under the layout fault at ss
==================================================

The CI run of commit 178b52f failed on one item, the planted layout fault. With every arbiter's q route load on its stack node, the arbiter bench read the zero count 2 at tt and ff, but at ss it stopped with "arbiter 11 does not turn within -8.3 to 9.7 ps". The sweep's top lead was 9 ps, and the slip raised the ss thresholds to about 14.7 ps. A run that gives no figure is an error in the fault's check, and it hid the catch at tt and ff.

The sweep now holds 21 leads up to 16 ps either side. The first thirteen are the old leads in their old order, so the first two flop samples keep their leads, and the settle and sweep cycles still fill three whole samples, so every later group keeps its place against the divider. The patched bench at ss then reads the count 3 and thresholds from -4.83 to +14.71 ps (run fq_ss), and the product at ss reads 6 at every rate with a sampling margin of 43.3 ps (run s15_arb_ss2).

A first try with 17 leads and seven settling cycles put a flop sample in the sweep's first cycle and stopped the bench at every corner.
