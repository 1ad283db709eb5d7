Loop resting far from the zero point after calibration
======================================================

The controller makes no correction while the count equals ZERO, so after calibration the loop can rest anywhere between the two thresholds that bound the calibration level. On the ladder whose ten outer loads step by 0.14 fF, an instance whose calibration count lands in the ladder's outer part sits on a step several ps wide and can lock that far from the zero point. The static error, the dead band and cal_blind_offset are measured on the anchor instance, whose count of 7 lies in the ladder's middle part, and zero_point_spread asks only whether a count lies inside 3 to 13, so no row saw it.

The arbiter bench now prints rest_far_pct as the project row zero_point_rest (at most 0.3%). It is the share of the sampled instances of zero_point_spread whose calibration level at the 4.0 GHz lock code lies more than 3 ps from one of the two thresholds that bound its count, from the same ladder fit, random threshold spread and mux skew. A level beyond every threshold counts as out of reach.

.. list-table:: Arbiter bench runs arb_tt, arb_ss and arb_ff of commit 0b1fb74 (schematic, estimate)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Instances that can rest more than 3 ps from the zero point, 4.0 GHz
     - 5.97%
     - 15.79%
     - 0.99%
   * - Ladder fitted on the fixed seed (ps/fF)
     - 15.6
     - 23.9
     - 10.6
   * - Random threshold sigma left by the fit (ps)
     - 1.91
     - 2.40
     - 1.03
   * - Skew sigma between the muxes at 4.0 and 2.5 GHz (ps)
     - 1.07, 1.41
     - 1.43, 1.77
     - 0.84, 1.21

Cause
-----

An outer load step of 0.14 fF moves a threshold by 2.2, 3.4 and 1.5 ps at tt, ss and ff. The random thresholds of the 1-fin arbiters spread as widely as the mux skew that calibration must cover (the fit of the earlier ladder, whose thresholds all lay on the sweep's 1 ps grid, gave 1.64, 2.50 and 1.00 ps in runs zs1_arb_tt, _ss and _ff). So the 16 thresholds lie nearly at random around the calibration level, and they leave gaps of 3 ps or more wherever the level falls off the middle. Re-sizing the ladder alone cannot mend this. The best ladder that a search found on this run's own fit leaves 5.1% of ss instances able to rest beyond 3 ps and 5.0% of ff instances outside 3 to 13 at once (a search over the eight load steps on 60,000 sampled instances, with the result checked by pitch_skew.zero_point on 200,000).

Both rows pull the ladder apart across corners. A load moves a threshold 2.1 to 2.4 times as far at ss as at ff, while the skew at ss is only 1.3 to 1.7 times the skew at ff. The count window at ff must reach about 3.5 ps either side of the centre at 2.5 GHz, so at ss the ten middle thresholds spread over about 15 ps, 1.5 ps apart, where a random spread of 1 ps or more leaves gaps past 3 ps.

Attempts
--------

Each attempt is a development run of the arbiter bench on the present ladder unless noted (schematic, estimate). The last column gives the worst share of either row over the corners that ran, on a ladder re-sized on that run's own fit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Random sigma (ps), tt, ss, ff
     - Rest beyond 3 ps, tt, ss, ff
     - Outside 3 to 13, tt, ss, ff
     - Re-sized ladder
   * - Output driver PMOS at 8 fins (runs v1_arb_tt, _ss and _ff)
     - 0.99, 1.90, 0.84
     - 2.09%, 8.34%, 0.35%
     - 0.001%, 0.000%, 0.049%
     - 2.7% (ss rest)
   * - As above with the shared-stage NMOS at 12 fins (run v2_arb_ss)
     - ss 2.09
     - ss 8.80%
     - ss 0.000%
     -
   * - 8-fin output driver PMOS and 2-fin arbiter latches (runs v3_arb_tt, _ss and _ff)
     - 0.83, 1.20, 0.56
     - 0.23%, 2.05%, 0.001%
     - 0.58%, 0.16%, 3.28%
     - 1.3% (ss rest)
   * - As above with the shared-stage NMOS at 12 fins (runs v4_arb_tt, _ss and _ff)
     - 0.80, 1.65, 0.67
     - 0.17%, 2.63%, 0.003%
     - 0.15%, 0.046%, 0.87%
     - 1.5% (ss rest)
   * - 16-fin output driver PMOS and 2-fin arbiter latches (run v6_arb_ss)
     - ss 0.94
     - ss 0.95%
     - ss 0.11%
     -
   * - 16-fin output driver PMOS, 24-fin shared-stage NMOS and 2-fin arbiter latches (runs v5_arb_ss and _ff)
     - ff 0.33
     - ff 0.000%
     - ff 0.050%
     -
   * - 16-fin output driver PMOS and 4-fin arbiter latches, without and with the shared-stage NMOS at 12 fins, ladder loads to 0.87 fF (runs v8_arb_* and v7_arb_*)
     - 0.47 and 0.59 at tt, 0.31 and 0.39 at ff
     - 0.039% and 0.000% at tt, 0.38% and 0.073% at ff
     - 6.73% and 1.20% at tt, 14.47% and 10.79% at ff
     -

The larger output driver cut the output PMOS's share of the skew from 0.51, 0.80 and 0.32 ps a sigma to 0.22, 0.34 and 0.14 ps at 8 fins and to about half that again at 16, and it sharpened the arbiters' input edges, so the random spread in time fell too. The 12-fin shared-stage NMOS cut its own share from 0.63 to 0.46 ps a sigma at ss, but the stage's 1-fin PMOS then moved the skew more at ss (0.14 against 0.10 ps a sigma), and the offset that calibration cannot see reached 0.53 ps at ss against 0.5 ps. With the NMOS at 24 fins, input b lost a rise at ss and the bench stopped. Latches of 2 fins cut the random spread in time by a sixth to a third, but the ladder's reach by more than 40%, so the count window fell short at ff. With 4-fin latches a load moved a threshold only 2.5 to 4.3 ps a fF. The ladder then needs loads about twice as large, the thresholds fall on the sweep's 1 ps grid, which the fit can no longer resolve, and at ss the decisions of arbiter 0 changed more than once over the sweep, so the bench stopped.

Fix not built
-------------

The row needs a random spread well under 1 ps at ss together with a smaller mux skew. That means arbiters of 4 fins or more on a faster output driver, a ladder about twice as large in fF, a threshold sweep finer than the bench's 1 ps grid, and the ss decision of the most loaded arbiter examined. Every bench and fit would have to run again on that detector, and it is not built in this landing. Until then the static error after calibration holds on the anchor instance alone.
