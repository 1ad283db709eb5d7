Detector gain against the fine unit
===================================

With a 12-fin fan-out driver the arbiter inputs rose in 20, 32 and 14 ps (10 to 90%) at tt, ss and ff, and the thresholds of the fixed-seed instance had a spread of 1.0, 1.7 and 0.8 ps (one sigma). One fine unit then moved the count by 4.7, 6.3 and 2.8, against at most 5. The output driver of each detector mux now has a 4-fin pull-up and an 8-fin pull-down. The inputs rise in 35, 54 and 24 ps, the spread grows to 1.6, 2.7 and 1.1 ps, and the gain at the zero point falls to 3.5, 1.5 and 4.5 counts/ps, or 3.0, 2.1 and 2.3 counts for a fine unit of 0.85, 1.41 and 0.50 ps.

Two sizings failed first. A 3-fin pull-up with the 12-fin pull-down lowered the switching point, lost most of the late fall, and left 10.5 ps of fall margin at ss. A 3-fin pull-down as well did not bring the output to vss before the next rise at ss and 4.0 GHz (it stopped at 0.13 V), so the delay of each mux depended on its own mismatch and history, the zero count read 16 and the paths left 4.9 ps after calibration.
