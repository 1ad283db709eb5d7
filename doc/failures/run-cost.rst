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
