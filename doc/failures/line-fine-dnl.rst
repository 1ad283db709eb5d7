Fine steps unequal by rail
==========================

With 1-fin keepers, fine units on the rising path added 2.3 times the delay of those off it. 2-fin keepers bring the ratio to about 1.3. Half keepers (PMOS-only or NMOS-only) coupled the rails worse. Keepers of 30 nm made the line slower (247 ps at ss and code 0) and failed the operating point at ff, so they stay at 20 nm.

The keepers went back to 1 fin to bring delay(0,0) at ss under the period (see the note on the code-0 margin), so the unequal units return. In the closed loop at ff one unit near fine 24 moved tap4 by 0.41 ps, against a mean unit of 0.52 ps over fine 18 to 22.
