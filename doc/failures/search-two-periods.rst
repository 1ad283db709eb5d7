Search locking at two periods
=============================

On the controller's hand-set line with delay(0,0) of 250.5 ps at 4.0 GHz, half a picosecond past one period, the coarse search read input leading at coarse 0, passed over the change to tap leading near one and a half periods, stopped at the change near two periods and locked at coarse 20. The phases were then 180 degrees apart instead of 90, and nothing flagged it. The signs that the search reads cannot tell this line from one whose delay at coarse 0 lies under half a period, which is the normal case at ff and 2.5 GHz, because both read input leading at coarse 0 and change sign twice on the way up.

The direction of the count tells them apart while it is not saturated. Just past one period the count falls when the delay grows, and near the lower edge of the tap-leading band it rises. When the two samples at coarse 0 are neither both tap leading nor both 0, the search now sets fine to 16, takes two more samples and goes on only if their sum rose. Anything else reports search failed. Delays of 250.2 and 251.2 ps on the hand-set line, and 250.2 to 252.2 ps on the ss fit, now report search failed.

A line that starts past one period by more than the detector's threshold range reads a saturated count at coarse 0, as a line far below the band does, and still locks at two periods (252.2 ps on the hand-set line, whose detector spread is narrower than the transistors'). That case is kept in the controller testbench as a listed miss. Only the line can prevent it, by holding delay(0,0) below one period less the detector's range and the drift at every corner and crossing.
