Half-picosecond period at 3.2 GHz
=================================

The first arbiter runs with the calibration count at 2.5, 3.2 and 4.0 GHz stopped in the stimulus writer, because the half period of 3.2 GHz (156.25 ps) put a source fall off a whole picosecond, which the writer refuses since a half-picosecond breakpoint stopped a run. The 3.2 GHz groups now run at a period of 312 ps (3.205 GHz), whose lock code the bench takes at the same period.
