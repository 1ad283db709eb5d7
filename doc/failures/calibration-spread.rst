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

Fix
---

The ladder keeps its six middle loads at 0.035 fF steps (0.0175 to 0.0875 fF), which keep the gain near lock, and steps the ten outer ones by 0.14 fF, out to 0.7875 fF on q of arbiter 0 and on qb of arbiter 15. A nominal detector with loads out to 0.7 fF moved its thresholds by about 14, 22 and 10 ps a fF at tt, ss and ff, with the top step at ff a little smaller (development runs curve_tt, _ss and _ff). The arbiter bench's sweep and the model bench's threshold deck now reach leads of 28 and 24 ps, because the outer thresholds lie near 17 ps at ss. Both benches kept a whole number of samples in the sweep, because a calibration group that starts on a sample is refused.

An outer step of 0.12 fF was also run. It left 0.17% outside at ff and 2.5 GHz, too close to the limit for a figure that rests on one seed's fit.

.. list-table:: Development runs on the new ladder, arbiter bench arb_tt, _ss and _ff, model bench model_tt, _ss and _ff, loop bench loop_tt, _ss and _ff (schematic; the spread is an estimate)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Outside 3 to 13, worst rate (2.5 GHz)
     - 0.009%
     - 0.000%
     - 0.026%
   * - Zero count of the fixed seed at every rate
     - 7
     - 7
     - 7
   * - Dead band (ps)
     - 2.00
     - 2.00
     - 2.00
   * - Sampling margin (ps)
     - 42.6
     - 24.4
     - 23.0
   * - Count change of one fine unit
     - 1.16
     - 0.65
     - 1.19
   * - Relock after the 40 C drift (ns)
     - 68.8
     - 36.8
     - 84.8
   * - Cold lock at 2.5 and 4.0 GHz (ns)
     - 568.0, 291
     - 465.6, 251
     - 721.6, 343
   * - Static error after calibration (ps)
     - 0.60
     - 0.50
     - 0.16
   * - Model against transistors after the phase step
     - 0%
     - 0%
     - 0%

The dead band doubles at tt and ff, from 1.0 to 2.0 ps on the bench's 1 ps grid, and stays within the plan's 2.5 ps. The relock at ff takes 84.8 ns against the project's 90 ns, because the tracking crosses about 6 ps of the ladder's outer part at a count 5 or 6 below ZERO, where each update moves the line by about one fine unit. The phase step of the loop bench is sized on the wider linear range, so it grows to 4.0 to 8.7 ps and the model settles 36 to 40 updates after it. The loop deck still took 27.5 to 29.7 CPU-minutes a corner.

The sign-off run of commit b3b8310 reads every figure of the table above as the development runs did, and the fixed seed's calibration count is 7 at every rate and corner. Its planted-fault runs show the new row catching the arbiters' q route slip (0.66% at tt, 1.34% at ff), which the fixed seed's count of 5 no longer shows, so that fault is now aimed at zero_point_spread. The planted mux fault's faster output edge shrinks the ladder's step in time, but it reads only 0.12% at ff and stays a listed miss.

The controller testbench, run on fits of these circuits, fails six track-only starts, the ss cycle at GAIN 20 and the ss loss of lock after a 6 ps step that it passes on fits with the earlier ladder. Near lock the count now changes by one for 0.5 to 2 ps of phase, so the 3-count lock window spans 4.5 to 10 ps, and the flag rises while the loop still settles from a step of a few units. The cases are listed misses with their causes. A reset window of 2 counts cleared five of them in development run logic_lw on the same fits (model), but it broke the cases that test the 3-count window and lengthened the model's relock at tt from 68.8 to 78.4 ns, so it was not kept.
