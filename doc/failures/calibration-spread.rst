Calibration count outside 3 to 13 on sampled instances
=======================================================

The controller accepts a calibration average of 3 to 13 counts only, and an instance outside that window sets calibration failed and never locks. The zero_point row holds the fixed seed alone, which reads 6 at every rate and corner, so nothing in the sign-off saw the spread, and the sampled estimate of the failure note on the zero-count ladder (94.7% of instances inside at ff) stood in no row.

The arbiter bench now prints zero_outside_pct, the share of 200,000 sampled instances outside 3 to 13 at the worst of the three rates, as the project row zero_point_spread (at most 0.3%, the 3-sigma share). The estimate takes three things from the same run:

- The ladder and the random threshold spread come from a straight-line fit of the fixed seed's 16 thresholds, read in the lead of arbiter input b over input a, on the designed loads of the netlist. The fit's centre still holds the mean of the seed's 16 random offsets.
- The skew between the muxes in calibration comes from a deck of mux pairs on the line's taps: one pair without mismatch, the fixed seed's, and one a device of mux B moved by one sigma. The pairs are the six devices in the path from tap0 while cal is high (both pass gates, the shared stage and the output driver). Mux A is the same circuit on the same edge, so its variances are counted again. In development runs skewall_tt and skewall_ff, moving each of the other 14 devices left every sigma unchanged to 0.001 ps.
- The calibration point comes from the fixed seed's input lead in calibration at each rate, less the part that its own mux skew gives in the pair deck.

Cause
-----

The skew grows at the slower rates, because the 2.5 GHz lock code sits at a higher coarse code with slower tap edges, and the shared stage's NMOS turns its offset into time on that edge. The output driver's PMOS gives the same skew at every rate.

.. list-table:: Arbiter bench runs zs1_arb_tt, _ss and _ff on commit 1388b14 with the new figures (schematic, estimate)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Skew sigma at 4.0, 3.2 and 2.5 GHz (ps)
     - 1.07, 1.21, 1.41
     - 1.43, 1.56, 1.77
     - 0.84, 1.01, 1.21
   * - Largest one-sigma moves at 2.5 GHz, shared-stage NMOS and output PMOS (ps)
     - 0.83, 0.53
     - 0.94, 0.81
     - 0.77, 0.33
   * - Ladder fitted on the fixed seed (ps/fF)
     - 17.8
     - 25.8
     - 11.5
   * - Random threshold sigma left by the fit (ps)
     - 1.64
     - 2.50
     - 1.00
   * - Outside 3 to 13 at 4.0, 3.2 and 2.5 GHz
     - 1.02%, 1.72%, 3.12%
     - 0.93%, 1.30%, 2.11%
     - 1.97%, 4.28%, 8.17%

The ladder's step of 0.035 fF moves a threshold by about 0.5, 0.8 and 0.35 ps at tt, ss and ff, so the 3-to-13 window spans about 5.5 steps either side of the centre, 1.9 ps at ff, against a 2.5 GHz skew sigma of 1.21 ps there. The random thresholds of the 1-fin arbiters spread about three steps, which widens the count further. The failure note on the zero-count ladder sized the ladder on the 4.0 GHz skew alone.
