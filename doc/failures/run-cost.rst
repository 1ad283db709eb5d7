Sign-off run over its CPU aim
=============================

CI aims at 30 minutes on 8 cores and 150 CPU-minutes for the whole sign-off run, and gives the transistor loop 20 CPU-minutes a corner. The run of commit 4ca62ff took 45 minutes and 220 CPU-minutes. Its ngspice CPU went to the loop bench (101 minutes over tt, ss, ff and the doubled wire loads, 6 to 8 of each for the model's measurements and 16 to 20 for the deck), the line bench (36), the model bench (21), the model bench again under the planted mux fault (about 21), the arbiter bench (18) and the controller's flow (13).

Every ngspice run of the model's measurements happens ten times in a sign-off run: in the model bench and the loop bench at every corner, at tt with the doubled wire loads, and in the fault's model bench at every corner. The loop deck ran at its 1 ps step limit almost everywhere (40990 time points for 39.1 ns at tt), so the step and not the circuit set its cost.

First attempt
-------------

Each change was compared with the deck it replaced before it was kept.

.. list-table::
   :header-rows: 1

   * - Change
     - CPU
     - Effect on the figures
   * - Loop deck at a 1.25 ps step (200 steps a 4.0 GHz cycle), against 1 ps, 14 ns at tt
     - -15%
     - tap edges moved by 0.01 ps
   * - Loop deck at a 2 ps step, not kept, because it gives 125 steps a cycle in the jitter window
     - -43%
     - tap edges moved by 0.055 ps, static error by 0.05 ps
   * - Loop deck with reltol 2e-3, not kept
     - none
     - the step limit, not the tolerance, sets the time points
   * - KLU in the loop deck, 8 ns at tt
     - -8%
     - tap edges within 0.0001 ps
   * - Arbiter deck at 1.25 ps and on KLU, at tt
     - about -4% for KLU
     - the same thresholds, and every arbiter figure within 0.1 ps
   * - The model's line holds at a 2 ps step on a 2 ps grid (124 ps low, 126 ps high at 4.0 GHz)
     - -20 to -40% under load
     - lock-code delay within 0.1 ps, fine unit within 1%, drift unchanged
   * - Flow at 30% core utilization, not kept
     - about -2 CPU-minutes
     - a floorplan change for a small gain

The sign-off run of commit 464237e, which holds every kept change, took 37 minutes and 199 CPU-minutes (11,848 s user, 93 s system). Its loop bench took 22.8, 21.7 and 25.3 CPU-minutes at tt, ss and ff and 18.5 with the doubled wire loads, and its model bench 5.2 to 6.6. The line bench, whose decks are the same in both runs, took 43.4 CPU-minutes against 35.6, so the machine ran about 22% slower in the later run. At the earlier speed the later run would have taken about 165 CPU-minutes.

What is left is set by simulated time. The loop deck runs 31 to 39 ns, which is the model's settling at that corner, an 8-update window and one update of margin, at 26 to 28 s of CPU a nanosecond under load. The line bench's 64 code points must each cross the whole line alone. A shorter jitter window would make the settled test weaker, and the model's measurements already take the fewest holds that give its figures, so neither was cut.

The line bench's handovers moved from the search code's carry to carries 7 to 8 and 15 to 16, each up and back at four clock phases, so its running-clock run grew from about 10 ns to 24, 30 and 42 ns at ff, tt and ss. The bench took 785, 1005 and 1383 s of ngspice CPU there (runs bank_after1_ff, bank_after1_tt and bank_after1_ss), against 464, 608 and 758 s before (runs bank_before_ff, bank_before_tt and bank_before_ss). The handover run keeps its 1 ps step and four periods between switches, which it needs to judge each switch against two settled edges. A 2 ps step would take about half off that run, but it was not tried on the hit.

Second attempt: the model's repairs
-----------------------------------

The sign-off run of commit c3a7c19 took 94.9 minutes on 8 cores and 401 CPU-minutes. Only the doubled-wire-load line run got cheaper (9.2 CPU-minutes, without its handover deck, against 15.6). The model bench now measures the line's whole table, the lock code's fine curve, the drifts at the 2.5 GHz lock code, the thresholds on a quarter-unit grid and the calibration counts of three rates, which takes 17.4 to 21.5 CPU-minutes a corner against 4.9 to 6.8. It runs nine times, because both planted circuit faults are aimed at the cold lock, which only the model bench prints. The loop bench runs a phase-step deck and a deck from the model's steady dither, 26.1 to 33.4 CPU-minutes a corner. The faults alone took 38 minutes of the run's wall time. Aiming the circuit faults at a shorter bench, one deck for the thresholds and the calibration counts, and a table taken from fewer codes are the levers left.

Third attempt: one arbiter deck
-------------------------------

The model bench measured the detector in two arbiter decks, each with its own start-up. The first swept the tap4 lead for the thresholds after two cal cycles, whose latches gave the 4.0 GHz zero-point count. The second measured that count again, and the counts at 3.2 and 2.5 GHz, from the flops. The flops sample once in eight cycles, so the second deck held eight cycles at each rate after five start cycles.

The thresholds deck now carries on after its sweep with calibration at 3.2 GHz and then at 2.5 GHz, each at its own lock code and period, and reads those counts from the latches, as the thresholds and the 4.0 GHz count were already read. In the calibration decks of the sign-off run of commit c3a7c19 and of the runs s15_base_tt and s15_base_ff, every cycle of each rate read the count that the flops took at its eighth cycle, and the skew between the arbiter inputs held within 0.001 ps from the second cycle at a new rate on. The 3.2 GHz cycles, which also leave tracking, therefore settle for two cycles and the 2.5 GHz cycles for one, and each count is the mean of the two cycles that follow. Nothing ahead of the end of the sweep changed, so the thresholds and the 4.0 GHz count come from the same cycles as before. The arbiter bench keeps its flop counts and the checks of the flop samples.

Each run below was made with ``signoff sim`` at one corner, with the drawn wire loads, on the schematic. The runs before are of commit e2b1d35 and the runs after of commit 15e2e6a. Other benches shared the machine, so decks that did not change took up to 17% longer in one run than in the other, and the simulated time is the steadier measure.

.. list-table:: Model bench, ngspice CPU and simulated time before and after
   :header-rows: 1

   * - Corner
     - Runs
     - Arbiter decks before
     - Arbiter deck after
     - Whole bench before
     - Whole bench after
   * - tt
     - s15_base_tt, s15_model_tt
     - 459 s, 20.70 ns
     - 279 s, 13.65 ns
     - 1192 s
     - 1002 s
   * - ss
     - s15_base_ss, s15_model_ss
     - 543 s, 20.20 ns
     - 299 s, 13.15 ns
     - 1646 s
     - 1390 s
   * - ff
     - s15_base_ff, s15_model_ff
     - 459 s, 21.70 ns
     - 419 s, 14.65 ns
     - 1045 s
     - 1032 s

At every corner the fit file of the run after holds exactly the values of the run before, and each of the bench's 19 figures is the same, cold_lock_ns, relock_ns, loop_bw_mhz and code_errors among them.

The deck saves 7.05 ns of simulated time at every corner, a third of the detector's, and 16% of the bench's CPU at tt and ss. It saves less CPU than simulated time, because the cycles it drops ran at 3.2 and 2.5 GHz, where a nanosecond holds fewer edges than in the 4.0 GHz sweep. At ff the run after met a heavier load (the unchanged lock deck took 135 s against 115 s), and the bench's CPU fell by 1% only. The model bench still takes 16.7 to 23.2 CPU-minutes a corner on this machine, over the 10 CPU-minutes a corner that would bring the run near its aim.

Leaving the line bench's fine sweep (fine 12 to 16 at coarse 4) out of the model's sweep would save 2.0 to 2.9 ns of the sweep. It was not kept, because the sweep's single pulses remember the codes before them. Without the fine sweep, coarse 5 at fine 0 read 0.19 ps shorter at tt, and the moved table changed by up to 0.19 ps at tt and 0.43 ps at ss, and the fine range of coarse 4 by 0.33 and 0.51 ps (runs s15_sweepless_tt and s15_sweepless_ss, against s15_base_tt and s15_base_ss). At tt the lock deck's first fine guess then moved by one code, which moved the fine curve at the lock code by 0.03 ps, the local unit from 0.700 to 0.709 ps and the model's cold lock at 2.5 GHz from 555.2 to 459.2 ns.

What is left is the line's sweep, 33 to 72 ns of single pulses at a 2 ps step, which the model's table must share with the line bench, and the threshold sweep of 35 to 41 cycles at 4.0 GHz. At ss one period lies outside the codes of the first lock deck, because the sweep reads short of the running clock at the lock code, and a second deck of 8.9 ns follows. A short running-clock hold of the search code before the lock deck would place the first deck, but it changes the lock deck's codes, which the model's cold lock follows closely, so it was not tried here. Aiming the planted circuit faults at a shorter bench stays the largest lever, because the model bench runs three times at each corner.

The sign-off run of commit 19fb9bd, with this deck, the spacing bench and the layout fault, took 83.9 minutes on 8 cores and 439 CPU-minutes. The model bench took 14.2 to 20.2 CPU-minutes a corner there, the spacing bench 14.5 to 17.1 a run at four points, and the layout fault's three arbiter runs 31.5 CPU-minutes. The run stays far over its aim, and the pending row on the run cost carries its figures. The levers left are a warm start of the spacing seeds' floating plates, which settle from the operating point over five to nine cycles, aiming the planted circuit faults at a shorter bench, and a shorter lock search in the model bench.

Fourth attempt: one loop deck, warm spacing seeds and faults on short benches
-----------------------------------------------------------------------------

The run-cost review of the run of commit 19fb9bd proposed three cuts: one closed-loop deck a corner instead of two, a warm start for the spacing seeds, and every planted fault on the shortest bench whose row catches it. Each run below was made with ``signoff sim`` at one corner with the drawn wire loads, on the schematic of the circuits of commit 5ac691f, while other benches shared the machine.

One loop deck a corner
~~~~~~~~~~~~~~~~~~~~~~

The loop bench now runs the phase step, its 8 compared updates and the steady window in one deck. The window must hold the model's steady dither (design review row M5), so the run lasts until the model's response to the step has stopped moving, and then one window. After the step the model's lock flag is high from about update 8, but the accumulator then creeps by 1/32 to 2/32 of a unit an update toward a last carry, so the response turns steady only after 24 updates at tt and ss and 30 at ff (at tt the last fine step, 17 to 16, comes at update 23). The two decks that this replaces skipped the creep, because the second deck started inside the dither. On the same runs the placement of the two decks gives less simulated time than the one deck:

.. list-table:: Loop bench, one deck against the two decks placed as before on the same run
   :header-rows: 1

   * - Corner
     - Run
     - One deck
     - Two decks
     - Deck CPU
     - Bench CPU
   * - tt
     - cs_loop2_tt
     - 30 updates, 66.1 ns
     - 22.1 + 29.0 ns
     - 1001 s
     - 1239 s
   * - ss
     - cs_loop2_ss
     - 30 updates, 66.1 ns
     - 22.1 + 25.1 ns
     - 985 s
     - 1228 s
   * - ff
     - cs_loop2_ff
     - 36 updates, 78.1 ns
     - 22.1 + 29.0 ns
     - 1202 s
     - 1486 s

The deck ran at 14.9 to 15.4 s of CPU a nanosecond, so the one deck costs 4 to 7 CPU-minutes a corner more than the two decks at today's fits. It saves the second deck's start-up of 6 to 7 ns, but the creep still makes it 15 to 27 ns longer. The figures are the same as with the two decks where they are measured the same way: the model agreement is 8.06% at tt and ss and 16.42% at ff (8.1, 8.1 and 16.4% in the run of commit 19fb9bd), because the compared updates come from the same preset.

What the one deck buys is not CPU. The transistors settle from the phase step in the same run that compares them with the model, so the loop no longer rests on a second run started from the model's own prediction of the steady dither. At tt the window held fine still. At ss and ff the transistors' creep ran behind the model's, and they took a last fine step inside the window (11 to 10 in its sixth update at ss, 14 to 13 in its fourth at ff), which the window rule allows and which the jitter figure then includes (1.68 and 0.59 ps).

A start of the phase step chosen for the soonest steady dither among the codes 35 to 65% of the way to saturation saved up to 7 updates, but it gave a model agreement of 22.7% at ff and 42.0% at ss against 20% (runs cs_loop_ff and cs_loop_ss), so the step keeps its start nearest half way.

The uncalibrated static error now comes from the same run at no cost. The loop holds the lead at which the count meets ZERO, so the reset ZERO of 8 would hold it further along the measured thresholds by the distance between the two zero points, and the bench moves the window's own error by that distance. A second window on the reset ZERO would cost about 13 updates a corner.

Warm spacing seeds
~~~~~~~~~~~~~~~~~~

A short nominal deck at the lock code runs the old warm edges, holds the clock high for 100 ps until every rail has come to rest at its level of the operating point, and writes its node voltages with ngspice's ``wrnodev``. The bench keeps the 260 floating plates of the 10 delay cells from that dump as ``.ic`` lines, and each seed starts from them with 2 warm edges instead of 5 at tt and 9 at ss. The dump must hold 26 plates in every delay cell, or the bench fails.

.. list-table:: Spacing bench at tt before and after
   :header-rows: 1

   * - Figure
     - cs_spacing_before_tt
     - cs_spacing_after_tt
   * - error_3sigma_ps (ph180 to ph270)
     - 8.2063 ps
     - 8.2133 ps
   * - spacing_mean_error_ps
     - -0.83905 ps
     - -0.83898 ps
   * - spacing_sigma_ps
     - 2.4557 ps
     - 2.4581 ps
   * - fine_spacing_move_ps, nominal_error_ps
     - 0.066248, 0.69548 ps
     - the same
   * - Move of the last two measured edges, worst seed
     - 0.017 ps
     - 0.007 ps
   * - ngspice CPU of the bench
     - 551 s
     - 414 s

The rows moved by up to 0.007 ps, not the 0.002 ps that the review expected, and single seeds by up to 0.041 ps. The old start was not settled either. Held for 30 edges, seeds anchor and harbor settle within 0.0011 ps of the same values from either start. The old start with 5 warm edges lay up to 0.017 ps from them, and the snapshot start with 2 warm edges up to 0.006 ps (runs cs_warm_tt and cs_warm_tt_long, the bench's seed runs on the netlists of cs_spacing_before_tt). The snapshot is of the nominal line, so each seed still settles from it toward its own levels. The bench saves 137 s at tt (25%). At ss, where the seeds ran 9 warm edges, the seed decks shrink from 3.38 to 1.63 ns.

With the delay cell at five times the first cut the snapshot start was taken out again. The line and spacing decks of the wider line ramp their supplies from zero and hold every load in for the first 150 ps, because the 20-fin cells found no DC operating point at ff and for two seeds at tt, and that start discharges every plate that the snapshot set. The seeds of the merged bench then missed the settling check on their second warm edge (0.083 ps at tt and 0.408 ps at ss for seed anchor, against 0.05 ps). The seeds warm from the operating point over 5 edges, 9 at ss, as before.

Faults on short benches
~~~~~~~~~~~~~~~~~~~~~~~

A fault reruns its row's bench at every corner. The mux fault was aimed at the model's cold lock, which it no longer moves, so it cost three model-bench runs (14 to 20 CPU-minutes each) for nothing. It is now aimed at the arbiter bench, whose rows were run with the patch applied to a copy of the tree:

.. list-table:: Arbiter bench with the mux fault (runs cs_mux_arbiter_tt, _ss and _ff), against the run of commit 19fb9bd without it
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - zero_point (3 to 13)
     - 7 (6)
     - 7 (6)
     - 7 (6)
   * - sampling_margin (at least 10 ps)
     - 40.7 ps (34.9)
     - 49.2 ps (43.3)
     - 24.7 ps (26.8)
   * - smp_en_separation (at least 10 ps)
     - 15.1 ps (24.6)
     - 20.1 ps (36.6)
     - 12.0 ps (17.9)
   * - cal_blind_offset (at most 0.5 ps)
     - 0.394 ps (0.36)
     - 0.473 ps (0.45)
     - 0.272 ps (0.25)
   * - CPU
     - 380 s
     - 410 s
     - 404 s

No row catches it. The fault is aimed at smp_en_separation, the row it moves most, and stays a listed miss. The ladder fault is caught by the arbiter bench as well: at ff its zero count reads 2 at 2.5 GHz and 3 at 3.2 and 4.0 GHz, and zero_point fails (run cs_ladder_arbiter_ff, 482 s). It stays on the model's cold lock all the same, because it is the only circuit fault that moves a row of the model, which the specification asks of one of them. On the arbiter bench it would take the fault phase from 31 to about 20 minutes. The layout fault stays on the zero point and the logic fault on the controller's bench. Moving the mux fault saves about 22 CPU-minutes, but not wall time, because the ladder fault's model runs end the fault phase.

Schedule
~~~~~~~~

The spec check starts one run a bench and condition in the order in which the rows first name them, the locked rows first, on 8 slots, and the planted faults run after every bench with 2 cores each. The projection below takes each unchanged bench's CPU from the run of commit 19fb9bd, which ran under the sign-off's own load, and scales the changed ones by what they cost here against the same bench before: the loop bench by 1.22, 1.30 and 1.39 at tt, ss and ff against the two decks placed on the same runs, and the spacing bench by 0.75 (0.61 at ss, for its seven fewer edges a seed). The divider bench (6 runs), the random-jitter budget (3 runs of 2 minutes, as planned) and the supply bench (3 runs) have no measured cost yet, so they are taken as 3, 2 and 8 CPU-minutes a run.

.. list-table:: Projected sign-off run on 8 cores
   :header-rows: 1

   * - Loop bench
     - Bench CPU
     - Bench phase
     - Faults
     - Whole run
   * - one deck a corner (this branch)
     - 374 min
     - 48 min
     - 31 min
     - 79 min
   * - two decks a corner
     - 344 min
     - 45 min
     - 31 min
     - 76 min

Neither reaches 60 minutes. The bench phase is set by the CPU itself, because 344 to 374 CPU-minutes on 8 slots take at least 43 to 47 minutes. The faults add 31 minutes, because the ladder fault must stay on a row of the model, and its three model-bench runs (14 to 20 CPU-minutes each) take two rounds on their two cores. Without that fault's second round the run would take about 60 minutes with the two decks.

Sign-off run of commit 28e6960
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run with the wide line cells, the one loop deck and the window 8 updates after the model's settling took 70.8 minutes on 8 cores and 436 CPU-minutes. The bench phase took 45 minutes. The loop bench took 39.0, 34.0 and 32.3 CPU-minutes at tt, ss and ff and 44.4 at tt with doubled wire loads, because the wide line costs about 20 s of CPU a simulated nanosecond and the runs last 67 to 110 ns. The faults ran after every bench, and the ladder fault's three model-bench runs of 11 to 13 CPU-minutes took two rounds on their two cores.

Fifth attempt: a window on the settled loop
-------------------------------------------

The window opened 8 updates after the model's response to the step turned steady, because on the first supply network the transistors' line ran behind the model's and reached its lock code at ff two updates late. On the stiffer network the transistors settled 5 to 13 updates before the model at tt, ss and with doubled wire loads, and within a dither of the model's settling at ff (sign-off run of commit 28e6960, development runs relD_loop_ss and relD_loop_ff), so the window now opens 2 updates after it. The same landing starts the line on its preset codes from the start of the deck and hands the controller its clock at 3.5 ns (failure note on the model agreement with the wide line cells), which sizes each run from a first update at 7.5 ns and adds 1.5 ns to it.

.. list-table:: Loop bench in the sign-off runs of commits 28e6960 and 11415f2 (schematic)
   :header-rows: 1

   * - Point
     - Deck before
     - Deck after
     - Bench CPU before
     - Bench CPU after
   * - tt
     - 102.1 ns
     - 91.6 ns
     - 39.0 min
     - 34.7 min
   * - ss
     - 86.1 ns
     - 75.6 ns
     - 34.0 min
     - 30.4 min
   * - ff
     - 70.1 ns
     - 59.6 ns
     - 32.3 min
     - 27.7 min
   * - tt, doubled wire loads
     - 114.1 ns
     - 103.6 ns
     - 44.4 min
     - 38.1 min

Every figure of the other benches came out the same to the last digit. The sign-off run of commit 11415f2 took 65.1 minutes on 8 cores and 403 CPU-minutes: the benches took 39.7 minutes, against 45.2, and the planted faults 25.2 minutes, against 25.4. The faults now set the run. The ladder fault's three model-bench runs (11.9, 13.2 and 13.1 CPU-minutes) take two rounds on its two cores, while the arbiter bench's two faults end after 19 minutes. A model bench of at most 9 CPU-minutes a corner would bring the fault phase to the arbiter faults' 19 minutes, and the run to about 60; the line sweep is half of the model bench, and the model's table, which feeds every model row, comes from it, so a cheaper sweep must be run again with every model row at every corner. The transistors' own settling, which comes 5 to 13 updates before the model's, would open the window about 10 updates sooner, but the window must hold the model's steady dither (design review row M5), so that is a change of the bench's rule and not of its cost alone.

A threshold grid a quarter unit apart out to 3 ps in the loop bench (development runs relE_loop_tt, _ss and _ff) cost 49 to 192 s of CPU a run and changed no figure of the comparison at ff, so it was not kept.

Sign-off run of commit af07182
------------------------------

The random-jitter budget, the supply bench and the divider fault came in with this landing. The clean-clone run of commit af07182 took 74.6 minutes on 8 cores and 423 CPU-minutes. The benches took 42.9 minutes, 3.2 more than in the run of commit 11415f2, because the budget bench adds 3.1 to 3.2 CPU-minutes a corner and the supply bench 5.2 to 5.7. The planted faults took 31.5 minutes against 25.2. They start together after every bench with two cores each, so the five faults asked for ten cores on eight, and every run of the fault phase slowed down. The ladder fault's model-bench runs took 10.4 minutes at tt and about 22 minutes at ss and ff for about 11 CPU-minutes each, and the divider fault's six runs ended after 18 minutes. Every row that both runs printed read the same to the last digit.

The divider fault was aimed at the divider bench, the shortest bench of the run, and the mux fault stays a listed miss, so no fault can be dropped. A model bench of at most 9 CPU-minutes a corner is still the lever that would shorten the fault phase most, because the ladder fault must stay on a row of the model.

Sign-off run of commit b3b8310
------------------------------

The detector's offset ladder widened in this landing (failure note on the calibration count outside 3 to 13). The clean-clone run of commit b3b8310 took 82.5 minutes on 8 cores and 499 CPU-minutes: 51.7 minutes of benches and 30.6 minutes of planted faults. The loop bench sizes its phase step on the detector's linear range, which the outer ladder steps made wider, so the step starts 4.0 to 8.7 ps from the zero point and the model settles 36 to 40 updates after it, 58 with the doubled wire loads, against 18 to 34 before. The loop decks grew to 38 to 40 CPU-minutes a corner and 51 with the doubled loads, which now ends the bench phase. The arbiter bench adds a skew-pair deck of about 2.4 CPU-minutes a run, which the two arbiter faults repeat at every corner. A phase step sized on the ladder's middle part, which holds the compared updates' counts but settles sooner, is a further lever, not built.
