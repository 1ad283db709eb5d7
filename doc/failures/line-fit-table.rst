Line table for the model off the running clock
==============================================

The model's line was built from code 0, five bit weights taken at the search code and one fine unit. Carries built from bit weights miss the measured ones (see the note on coarse carries off the step), and the drift was measured once at the 4.0 GHz lock code and scaled to 2.5 GHz. The model now takes every coarse code at fine 0 and full fine from the line bench's own sweep, the fine curve of the 4.0 GHz lock code from one running-clock deck, and the drift at the 2.5 GHz code from decks alike but for their temperature.

The sweep gives each code its own single pulse, and it reads shorter than a running clock. The difference is largest at code 0 at ss.

.. list-table:: Running clock against the sweep, development runs meas_fit_tt_full, meas_fit_ss_full and meas_fit_ff_full (schematic)
   :header-rows: 1

   * - Corner
     - Lock code at 4.0 GHz
     - Running clock less sweep at the lock code, fine 0
     - Next coarse code at fine 0, clock against moved table
     - 2.5 GHz code, clock at 2.5 GHz against moved table
   * - tt
     - 6/2
     - +1.46 ps
     - 264.25 against 263.98 ps
     - 15/8, 400.05 against 399.92 ps
   * - ss
     - 0/17
     - +8.24 ps
     - 252.90 against 255.75 ps
     - 6/12, 395.49 against 400.52 ps
   * - ff
     - 14/21
     - +1.23 ps
     - 250.31 against 250.31 ps
     - 29/14, 401.60 against 400.09 ps

Cause
-----

Between single pulses the released plates rest for far longer than under a 4.0 GHz clock, so they sit at other levels than their running ones (see the note on released plates that settle over many cycles). Code 0 has every plate released, and at 125 C they leak fastest, so the sweep reads code 0 at ss 8.2 ps short. At ss the first fine guess from the sweep was 7 units high, and the first fit took three running-clock decks at ss and ff.

Fix
---

The table is moved by one offset so that the lock code reads as under the clock, which keeps every carry of the sweep. The carries of the moved table, in units of their own code, agree with the line bench's within 0.005 unit at every corner. When the lock deck moves the coarse code, the difference between the sweep and the reading nearest the new code is carried into its fine guess.

What is left is at ss. The moved table makes the carry from coarse 0 to 1 28.1 ps, where the running clock gives 25.2 ps, 2.0 units of 1.45 ps, and the 2.5 GHz code reads 5.0 ps shorter under the clock than on the table. The table has to give the line bench's carries, so neither is corrected. A sweep under a running clock would remove both, at more CPU than the single-pulse sweep.

The drift at the 2.5 GHz code is -14.83 ps at -15 C and +11.41 ps at 65 C at tt, -5.21 ps at 85 C at ss, and +17.72 ps at 0 C at ff.

Jump from fine 0
----------------

The lock deck holds fine 0 and then steps to the codes near one period. After a jump of 16 or 17 units at ss the first reading came out 0.3 to 0.6 ps short, and the readings after it recovered over about 12 cycles (-0.15, -0.08 and -0.05 ps on the next holds). In one run the period fell on the first two codes after the jump, and the fine unit there read 1.79 ps against 1.45 ps with single steps. A jump of more than two units from fine 0 is now followed by six settling cycles.

Cost
----

The sweep is the bench's longest deck, so a fit with the table costs several times the decks it replaces. A fit without the table (the lock code and its curve alone) replaces the probe and code decks, and at ss it costs more than they did, because the old code deck reused the probe's code-0 readings when the lock code was coarse 0. Simulated time does not depend on the machine's load, which ran the same decks 0.6 to 1.45 times as long as the sign-off run of commit 264969c did.

.. list-table:: Line fit, simulated time and ngspice CPU, development runs on commits 76a287e (with the table) and c647f61 (lock code alone), schematic
   :header-rows: 1

   * - Corner
     - Before (probe, code decks, drift)
     - With the table (probe and sweep, lock decks, drift decks)
     - Lock code alone (probe, lock decks)
   * - tt
     - 17.9 ns, 195 s
     - 69.4 ns, 714 s
     - 14.7 ns, 181 s
   * - ss
     - 16.5 ns, 142 s
     - 97.9 ns, 841 s
     - 18.4 ns, 202 s
   * - ff
     - 23.7 ns, 261 s
     - 57.8 ns, 590 s
     - 24.6 ns, 271 s

The settling cycles after the jump from fine 0 came after the runs with the table, and add 1.5 ns to each lock deck whose codes near one period start above fine 2. At ss and ff the lock code alone still takes 4.1 and 3.1 ns more than the decks it replaces. At ff the probe's bit weights put the first fine guess 5 units high, so a second lock deck runs, as the old code decks did.
