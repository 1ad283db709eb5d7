Half-picosecond step in the arbiter sweep
=========================================

A threshold sweep with leads of 7.5 and 9.5 ps put tap4 source edges on half picoseconds, and the arbiter deck stopped with "timestep too small" at 10415.5 ps at tt and ff. Every lead of the sweeps is now a whole picosecond, and the stimulus writer refuses any breakpoint off a whole picosecond.
