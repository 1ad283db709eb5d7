Zero-point count over instances
===============================

With both detector inputs on tap0, the count is set by the skew between mux A and mux B against the offsets of the 16 arbiters, and calibration stores it as the lock target. The controller accepts it only within 3 to 13. In the sign-off run of commit 264969c the fixed seed (anchor, 4217) read 3, 3 and 2 at the lock codes of 4.0, 3.2 and 2.5 GHz at ff. A model that calibrates each rate on its own count then cannot finish its 2.5 GHz cold lock at ff, because calibration fails. Three attempts to narrow the skew with more stage fins are recorded in the failure note on the zero count of the shared-stage mux.

Cause
-----

The skew was measured on the mux-pair deck of the arbiter bench with one device at a time moved by one sigma (development runs det_dev/mux_tt, mux_ss and mux_ff, schematic). Its expected sigma is 1.15, 1.55 and 0.90 ps at tt, ss and ff. Most of it comes from the shared stage's NMOS (0.62 ps a sigma at tt) and the output driver's PMOS (0.51 ps), the same amount on mux A and mux B. The same sensitivities give a sigma of 1.72 ps at tt over the 8 named seeds, close to what their mux-pair decks showed, because the ember seed's draw lies near 3 sigma. The arbiters' random thresholds spread only 1.5, 2.3 and 1.0 ps (one sigma, fixed seed), so a sampled population without the ladder puts 75%, 80% and 68% of instances within 3 to 13.

Fix
---

Each arbiter now carries a designed load on one latch output, stepped over the bank as a ladder centred on zero. A load on q favours input b and lowers the arbiter's threshold, and one on qb raises it. In development runs without mismatch (det_dev/cap_tt, cap_ss and cap_ff) a load moved the threshold by about 15, 22 and 11 ps a fF at tt, ss and ff. One step of the ladder is 0.035 fF, so the loads run from 0.0175 to 0.2625 fF on each side and the thresholds step by 0.51, 0.78 and 0.34 ps (fitted to the fixed seed's thresholds before and after the change). Without mismatch the calibration count is 8 at all three rates, so the calibration point lies within half a step of the ladder's centre (development runs det_dev/centre_tt and centre_ff on this ladder, and det_dev/cap_ss at ss).

The table compares the arbiter bench on the fixed seed before (sign-off run of commit 264969c) and after the change (runs det_arb_tt, det_arb_ss and det_arb_ff, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Zero count at 4.0, 3.2, 2.5 GHz
     - 3, 3, 3
     - 6, 6, 6
     - 6, 4, 3
     - 6, 6, 6
     - 3, 3, 2
     - 6, 6, 6
   * - Thresholds, lowest to highest (ps)
     - -1.04 to +3.98
     - -4.54 to +5.49
     - -2.89 to +5.63
     - -6.90 to +8.14
     - -1.18 to +2.80
     - -3.22 to +3.82
   * - Threshold spread, one sigma (ps)
     - 1.48
     - 3.02
     - 2.31
     - 4.75
     - 0.98
     - 2.07
   * - Detector gain (counts/ps)
     - 3.5
     - 1.75
     - 2.75
     - 0.75
     - 3.25
     - 2.5
   * - Offset calibration cannot see (ps)
     - 0.360
     - 0.360
     - 0.450
     - 0.450
     - 0.253
     - 0.253
   * - Sampling margin (ps)
     - 39.4
     - 37.6
     - 45.9
     - 46.0
     - 11.3
     - 26.0
   * - smp_en separation (ps)
     - 23.4
     - 23.3
     - 34.9
     - 34.8
     - 17.2
     - 17.2

The gain is read on a 1 ps grid of thresholds over 1 ps either side of the zero point, so a single figure can be off by a third. From the step alone it is near 2.0, 1.3 and 3.0 counts/ps. One fine unit then moves the count by 1.6 to 1.8 at tt, 1.1 to 1.8 at ss and 1.3 to 1.5 at ff (bench figure and step), against 3.1, 4.0 and 1.7 before, and the spread over corners falls from 2.4 to 1 to at most 1.5 to 1. At a GAIN shift of 5 the closed-loop bandwidth at 500 MHz updates falls to 3 to 5 MHz. A shift of 4 gives 6 to 11 MHz at every corner. A shift of 3 would reach 29 to 31 MHz at tt and ss on the gain from the step, which leaves no margin to the 30 MHz limit of the specification.

Spread over instances
---------------------

``pitch_skew.zero_point`` samples 200,000 instances with the draw seeded at 4217. Each draws a skew between the muxes with the sigma above and one random threshold an arbiter with the fixed seed's spread, puts the ladder on top, and counts the arbiters below the skew. With the ladder, 97.3%, 98.4% and 94.7% of instances read 3 to 13 at tt, ss and ff. With the calibration point half a step off the ladder's centre, ff falls to 94.4% and tt to 97.0%. The ember seed, whose skew lies near 3 sigma, would still read about 13 to 15 on an average set of arbiters, and the dune seed about 13 at ff.

The span is set by the arbiter bench's sweep, whose highest tap4 lead is 9.6 ps at ss. On this ladder two of the fixed seed's thresholds at ss lie between 8.6 and 9.6 ps (development run det_dev/anchor_ss). A ladder of 0.04 fF a step would lift ff to about 96.5%, but it moves one of them to between 9.6 and 10.6 ps, outside the sweep (det_dev/anchor040_ss). The step is therefore kept at 0.035 fF, and ff stays just under 95%.

With the bank's wire loads doubled, the fixed seed reads 6, 5 and 5 at tt and its thresholds span -6.5 to +6.5 ps (det_dev/anchor_tt_wire2).
