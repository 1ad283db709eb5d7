Zero count of the fixed seed on the shared-stage mux
====================================================

With both detector inputs on tap0, the count depends on the skew between the two muxes and on the arbiters' own offsets. Calibration takes both away, but the count must land within 3 to 13. On the rebuilt mux with a 1-fin SLVT NMOS in the shared stage the fixed seed read 1 at the 4.0 GHz lock code at tt and 2 at ss. With 3 fins it read 3, 3 and 2 at the lock codes of 4.0, 3.2 and 2.5 GHz at tt, 3 at every rate at ss and 2 at every rate at ff (arbiter bench runs build/c_arb_tt, build/c_arb_ss and build/c_arb_ff, schematic). With the coarse bank with binary carries it reads 3, 3 and 2 at tt and 2 at every rate at ff (runs build/m1_arb_tt and build/m1_arb_ff). The bench cannot run at ss on that bank (see the failure note on the arbiter bench at ss). The model bench at tt still calibrates on a count of 3 and locks (build/c_model_tt).

Cause
-----

At tt the fixed seed's arbiters have thresholds at a tap4 lead of -1.22 ps (two), -0.22 ps (one), +0.80 ps (six) and +1.80 to +3.80 ps (seven), and calibration sits at +0.29 ps, so three arbiters count. In calibration the seed's mux B output rises 0.90 ps after mux A's at tt and 0.77 ps at ff. Without that skew the six arbiters at +0.80 ps would count as well.

The skew comes from the shared stage. On the mux-pair deck at tt, mismatch on the shared stage alone gave a sigma of 1.79 ps over the 8 named seeds and +0.98 ps for the fixed seed, and mismatch on the pass gates alone gave 0.15 ps. The skew follows the difference of the two stage NMOS offsets at about 65 fs/mV, which is the inverse of the tap edge's slope (14.6 mV/ps from 10 to 60% of the swing at tt). The stage input follows its tap within 1.4 ps, so the pass gate does not slow the edge, and the stage PMOS adds about 7 fs/mV. The edge is nearly linear over that range, so no other switching point of the stage would see a steeper slope.

Over the 8 named seeds the skew has a mean of -0.12 ps and a sigma of 2.07 ps at tt, -0.10 and 1.75 ps at ff, and -0.15 and 2.58 ps at ss at coarse 0, fine 0 (mux-pair decks of build/m1_arb_tt and build/m1_arb_ff, and a development run at ss). The mean shows no structural skew between mux A and mux B. The 8 draws of the NMOS difference spread 26 mV against the 16.3 mV that 3 fins give (the ember seed's mux B draw is 3.3 sigma), so the expected sigma is nearer 1.3 ps at tt and 1.1 ps at ff. With 16 thresholds of the fixed seed's spread (1.38 ps at tt, 0.99 ps at ff) and those skews, a sampled population of 200,000 instances puts 67% at tt and 60% at ff inside 3 to 13, and 55% and 49% inside 4 to 12.

Fix
---

A 6-fin stage NMOS is now kept, on the line whose rail pull-downs were made faster to hold code 0 at ss under the period (see the failure note on code 0 with the shared-stage mux). On the earlier line a 6-fin stage NMOS (spare stage alike, same draws) brought the sigma at tt to 1.61 ps and the fixed seed to +0.61 ps, not enough to reach the arbiters at +0.80 ps. It kept the offset that calibration cannot see at 0.355 ps but slowed the cell that drives each tap by 0.60 ps at tt. At ss, coarse 0, fine 0 it gave 2.04 ps, +0.62 ps for the fixed seed, 0.444 ps of offset and 0.69 ps a tap (mux-pair decks, development runs). In the arbiter bench that mux reads 3 at every rate at tt and at ff, inside 3 to 13 but not 4 to 12, with an offset of 0.357 and 0.253 ps, a gain of 3.0 and 3.25 counts/ps, a sampling margin of 40.6 and 24.9 ps and an smp_en separation of 23.6 and 17.3 ps (development runs v8_arb_tt and v8_arb_ff, schematic). It was first left out, because its load moves the shortest line at ss by about 2.8 ps more, and that line was already over one period. The fixed seed then sits on the lower bound of 3 to 13, and about a third of instances would miss it, so the zero count's spread stays open in the pending list (zero_count_spread). About 90% of instances inside 3 to 13 needs a skew sigma near 0.7 ps, or about 10 stage fins, which would add roughly 1.4 ps a tap at tt while the line at ss is already over one period at code 0. A slower output driver widens the window in time but lowers the count per fine unit, which is about 1.5 at ff already (3.0 counts/ps for a 0.5 ps unit).

In the sign-off run of commit acbcdb9, with the 6-fin stage NMOS on the line whose rail pull-downs are LVT, the fixed seed read 3, 3 and 3 at 4.0, 3.2 and 2.5 GHz at tt, 6, 4 and 3 at ss and 3, 3 and 2 at ff (arbiter bench, schematic), so the zero_point row misses at ff by one count. That is the third recorded attempt, and the row stays in the pending list with these figures.
