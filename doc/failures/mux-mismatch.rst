Mux mismatch that calibration cannot see
========================================

With the fixed-seed mismatch on every detector device (arbiters, muxes, flops and sampling clock), the paths from tap0 and tap4 to the arbiters leave -1.58, +0.01 and -1.71 ps of tap4 lead at tt, ss and ff after calibration, and the zero count moves from 8 to 10, 12 and 9. Most of it is the difference between the in1 and in0 paths of mux B. Calibration runs the first and tracking the second, and their input inverters (1 and 2 fins) switch on the slow tap edges. At ss the count with cal high also depends on the code, from 12 at the lock code to 15 at coarse 31 and 2.5 GHz.

The select now sits ahead of one shared input stage, so that calibration and tracking differ only by a pass gate (see the failure note on the shared input stage of the detector mux). The arbiter bench prints the fixed seed's offset as path_offset_ps and the spread over the named seeds as cal_blind_offset_ps.
