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

First round of attempts
-----------------------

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

Second round of attempts
------------------------

Every attempt of this round has 2-fin arbiter latches and a 16-fin output driver PMOS, and grows the detector mux's input stage. Each is a development run of the arbiter bench at tt, ss and ff on the ladder above (schematic, estimate): runs r1_tt, _ss and _ff of variants D, A and B, and runs r2_tt, _ss and _ff of variants E, F and G, which also carry the sweep's half-ps leads of the next paragraph. In these runs the mux-pair decks still loaded each fan-out net with one fin an arbiter. The last column is the worst share of either row on a ladder re-sized on that run's fit, by the search above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Random sigma (ps), tt, ss, ff
     - Skew sigma at 4.0 GHz (ps), tt, ss, ff
     - Offset that calibration cannot see (ps), tt, ss, ff
     - Re-sized ladder
   * - Nothing else (variant D)
     - 0.67, 0.94, 0.71
     - 0.82, 0.99, 0.74
     - 0.39, 0.47, 0.28
     - 0.53% (ss rest)
   * - Shared-stage NMOS at 24 fins and its PMOS at 2 (variant A)
     - 0.77, 0.83, 0.33
     - 0.49, 0.58, 0.40
     - 0.71, 0.81, 0.58
     - 0.095%
   * - Shared-stage NMOS at 12 fins and its PMOS at 2 (variant B)
     - 0.76, 1.02, 0.49
     - 0.58, 0.70, 0.52
     - 0.54, 0.63, 0.41
     - 0.32% (ss rest)
   * - Pass gates at 4 fins (variant E)
     - 0.53, 0.87, 0.45
     - 0.81, 1.00, 0.72
     - 0.13, 0.15, 0.10
     -
   * - Pass gates at 4 fins, shared-stage NMOS at 12 fins and its PMOS at 2 (variant F)
     - 0.61, 1.06, 0.42
     - 0.57, 0.68, 0.52
     - 0.17, 0.19, 0.14
     - 0.27% (ss rest)
   * - Pass gates at 4 fins, shared-stage NMOS at 24 fins and its PMOS at 2 (variant G)
     - 0.62, 0.92, 0.38
     - 0.43, 0.52, 0.38
     - 0.23, 0.24, 0.19
     - 0.073% (ss rest)

The shared-stage NMOS sets most of the skew, its offset over the tap's slope, so 24 fins cut it by about 45%. Behind its larger gate the 2-fin pass gates let the offset that calibration cannot see pass 0.5 ps (variants A and B); at 4 fins they hold it under 0.25 ps. The stage's PMOS needs 2 fins, because with 1 fin behind the 16-fin output gate input b lost a rise at ss (run v5_arb_ss of the first round). The arbiter bench's sweep gained eight leads at 0.5, 1.5, 2.5 and 3.5 ps either side, so that thresholds near the zero point lie on a 0.5 ps grid and the fit's random sigma does not carry the 1 ps grid's rounding.

Variant G with the ladder re-sized to 0.08, 0.12, 0.14, 0.20, 0.26, 0.54, 0.61 and 0.74 fF a side (development runs c1_arb_tt, _ss and _ff, schematic, estimate, with the mux-pair decks loaded by the arbiters' own input fins) meets both rows and every other row of the arbiter bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Instances that can rest more than 3 ps from the zero point, 4.0 GHz
     - 0.012%
     - 0.080%
     - 0.000%
   * - Instances outside 3 to 13, worst rate
     - 0.0035%
     - 0.000%
     - 0.067%
   * - Ladder fitted on the fixed seed (ps/fF), random sigma (ps)
     - 6.84, 0.57
     - 11.10, 0.91
     - 4.78, 0.50
   * - Offset that calibration cannot see (ps)
     - 0.23
     - 0.25
     - 0.19
   * - Sampling margin, smp_en separation (ps)
     - 47.0, 35.8
     - 61.0, 43.4
     - 37.4, 29.9

It breaks two rows of the loop that hold now, so it is not landed:

- rate_sweep: the model bench's cold starts at ss fail to lock at 2.6 GHz (development run c1_model_ss, model). On a 0.02 GHz grid 7 of 76 rates fail, from 2.58 to 2.86 GHz. The larger input stage loads every tap, so the ss fine unit grows from 1.50 to 1.71 ps, and the fixed seed has five thresholds within 1.3 ps of its zero point. One fine unit then moves the count by 4, the loop dithers between codes whose counts lie on either side of the 3-count lock window, and the flag never rises.
- model_agreement: 52.0% at tt and 21.9% at ss against 20% (development runs c1_loop_tt and c1_loop_ss, schematic and model). The loop bench's phase step lands at 2.43 ps of lead at tt, where three thresholds lie within one 0.5 ps step of the loop bench's threshold sweep. The fit puts all three at 2.47 ps, so the model reads a count of 10 and the transistors 13.

Re-sizing the ladder on the model does not mend both. The fixed seed's offsets from its ladder, moved onto a trial ladder, and 40 sampled instances a corner were cold-started over the rate sweep in the loop model, on the line of the fits of runs c1_model_tt, _ss and _ff and the ladder fit, random sigma and skew of runs c1_arb_tt, _ss and _ff (model). With a middle step of 0.09 fF a side no instance fails to lock, but 0.78% of ss instances can rest beyond 3 ps. With a step of 0.07 fF the rest share falls to 0.21%, and 3, 1 and 2 of the 40 instances at tt, ss and ff fail to lock at some rate. With the landed detector, on the fits of the sign-off run of commit d3510ea, none of 40 instances a corner fails. At ss a random sigma of 0.9 ps leaves thresholds in clusters. Resting within 3 ps needs them dense, and the lock window needs at most about 3 of them in a 1.7 ps fine unit, and none of the 14 ladders tried met both.

Larger latches do not shrink the random spread enough. Latches of 4 fins, on variant G with the ladder 1.6 times as large, gave a random sigma of 0.47 and 0.35 ps at tt and ff (4.01 and 2.56 ps/fF). Latches of 8 fins, with the ladder 2.6 times as large, gave 0.59 and 0.39 ps (2.60 and 1.58 ps/fF), and 1.79% of ff instances fell outside 3 to 13 (runs r3_tt, _ss and _ff of variants H and J). At ss both benches stopped, because arbiter 0 changed its decision more than once over the sweep. In the 4-fin run at ss, read again from its waveforms, its decisions follow the skew at the arbiter inputs without a break; the 8-fin run was not read that way. That skew, though, moves by about 1 ps against the tap lead from one cycle to the next, because the mux remembers the previous cycle's low time and the sweep jumps between leads.

Why it stays open
-----------------

At ss both rows need the thresholds near the zero point regular and about 0.6 to 1 ps apart. That needs a random spread well under the 0.9 ps of the 2-fin latches, which larger latches did not give, or a smaller ss fine unit, so that a 3-count lock window holds around a dense ladder. The other ways out are a change to how the controller qualifies lock, or a threshold sweep in the model and loop benches fine enough wherever the phase step lands. Each of these is a change to the line, the controller or the loop's benches, beyond the detector that this row concerns, and is not built. Until then the static error after calibration holds on the anchor instance alone.
