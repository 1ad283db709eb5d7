Line bench CPU on single pulses
===============================

The single-pulse sweep set the line bench's CPU (1003 s of 1169 s at ss), and it cannot be made much shorter in simulated time. Every code shares one line, so each of the 71 points needs its own rising edge to cross the lead cell and the four segments alone, which is 51 ns of the sweep's 72 ns at ss. ngspice ran at its 1 ps step limit nearly everywhere (73432 time points for 72.2 ns), so the step limit, not the circuit, set the cost of each nanosecond.

The bench now keeps only the seven vectors that it reads, and the probe and the sweep run with a largest step of 2 ps. The running-clock run keeps 1 ps, because its handover hit is a jitter figure. To isolate the step from everything else, a 21-point sweep (coarse 0 to 5, 15 and 16 at fine 0 and full fine, and fine 12 to 16 at coarse 4) was run on one schedule at 1, 2 and 3 ps steps. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner, step
     - CPU
     - Largest change of a line delay
     - Largest change between two measured points
   * - ss, 2 ps
     - 109 s against 179 s
     - +0.08 ps
     - 0.02 ps
   * - ss, 3 ps
     - 87 s
     - +0.19 ps
     - 0.04 ps
   * - ff, 2 ps
     - 61 s against 115 s
     - +0.17 ps
     - 0.04 ps
   * - ff, 3 ps
     - 54 s
     - +0.43 ps
     - 0.11 ps

The 3 ps step saved little more at ff and moved the ff fine range by 0.3%, so 2 ps was kept. At 2 ps the sweep at ss stopped once on an odd-picosecond breakpoint (see "Odd-picosecond breakpoint under a 2 ps step").

The whole bench then ran as follows, against the last runs before the change. The running-clock run is the same deck as before and gave the same figures, so its change in CPU (from -16% to +29%) shows how much the load on the shared machine moved every number here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench CPU before
     - Bench CPU after
     - Sweep
     - Running-clock run
   * - tt
     - 836 s
     - 525 s
     - 666 s to 338 s
     - 140 s to 166 s
   * - ss
     - 1169 s
     - 672 s
     - 1003 s to 481 s
     - 129 s to 167 s
   * - ff
     - 675 s
     - 423 s
     - 492 s to 272 s
     - 163 s to 137 s

Every row kept its code points and its result. The largest moves were 0.3 ps on the longest code (range_high), 0.18 ps on the 15 to 16 carry and 0.016 on the least coarse overlap at ff.

Note that single-pulse delays at ss also move by up to 0.3 ps when the breakpoints of a point move by one picosecond, with the step unchanged. In the 1 ps trial against the last full run, fine 32 at coarse 0 and 3, fine 0 at coarse 4 and fine 16 at coarse 4 moved by 0.10 to 0.28 ps while every other point stayed within 0.01 ps. Most of these points add fine units just before their edge, so the fine code lines are probably still settling when the edge passes. A full-run comparison of single codes therefore carries that much scatter on top of the step's own change.

Two other cuts were weighed and not taken. The falling edge of each pulse cannot give a second code point, because the phase buffers and the detector muxes load the true taps alone and the fine units alternate between the rails, so a falling-edge delay is a different figure. At ss the running-clock row for code 0 still moves by 0.04 ps a cycle after 12 cycles, so its warm-up was not shortened.
