Code settling time with the code drivers
========================================

The line bench used to switch the switch gates from ideal sources with 10 ps edges and allowed 10 ps for a code to settle. Through the code drivers, coarse bit 4 reaches half swing 25 ps and 90% 52 ps after its source starts at ss, so a measured edge could meet half-switched loads. The bench now allows 60 ps between a code change and the first edge that sees it.
