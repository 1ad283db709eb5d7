Line bench over its CPU budget
==============================

The plan gives the line bench 4 CPU-minutes a corner. The last sign-off run before the code drivers took 9.2, 13.6 and 6.1 minutes at tt, ss and ff. With the drivers and the running-clock rows the bench takes 13.9, 19.5 and 10.5 minutes. The 64 code points of the sweep must each cross the whole line alone, because every cell shares the codes, so their simulated time is set by the line's own delay (47.7 ns at tt, 72.2 ns at ss, 32.3 ns at ff). The drivers add about a quarter to the CPU of each nanosecond, the 60 ps code settling adds about 3 ns to the sweep, and the running-clock run for code 0 and the handover adds about 10 ns. No row or code point was dropped, and the power stretch of the sweep was folded into the running-clock run.

The sweep ran at its 1 ps step limit almost everywhere, so the step and not the circuit set its cost. The probe and the sweep now run with a largest step of 2 ps, on a 2 ps grid of breakpoints, because a clock breakpoint on an odd picosecond stopped the 2 ps sweep at ss with "timestep too small". On a 21-point sweep the 2 ps step moved delays by at most 0.08 ps at ss and 0.17 ps at ff, and differences between codes by at most 0.04 ps, while 3 ps moved them by up to 0.43 ps at ff. The running-clock run keeps 1 ps, because the handover hit is a jitter figure. The bench now takes 525, 672 and 423 CPU-seconds at tt, ss and ff (development runs under load, with 15 to 30% scatter), still over the plan's 4 minutes at ss.
