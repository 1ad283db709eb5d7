Odd-picosecond breakpoint under a 2 ps step
===========================================

With a largest step of 2 ps, the single-pulse sweep at ss stopped with "timestep too small" at 16317 ps, the start of a clock fall, in both the plain and the doubled-wire-load run. The same deck cut at 16.7 ns failed at the same time point with trapezoidal damping (xmu 0.49), with 40 iterations a time point and with a 2 ps print step. With every breakpoint moved to the next even picosecond it ran through. The schedule of the single-pulse runs now puts every code change and clock edge on a multiple of their largest step.
