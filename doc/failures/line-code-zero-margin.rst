Line at code 0 too close to one period at ss
============================================

With 2-fin keepers the line at coarse 0, fine 0 took 242.7 ps at ss on single pulses and about 246 ps once settled under a 4.0 GHz clock. The search then had 4 ps left before it would lock at two periods, against the 1.5 ps detector range and the temperature drift it must also absorb. Keepers of 1 fin take the load and the fight of two fins off every rail, which brings code 0 to 226.2 ps settled at ss and 199.6 ps at ss, -40 C and 0.665 V. The weaker keepers also shortened the coarse range, so the coarse capacitors were raised by 2.5%, which keeps the ff maximum at about 436 ps. The cost is a weaker tie between the rails, so the fine units differ more by position (see "Fine steps unequal by rail"). At coarse 4 the four units from fine 12 span 0.67 to 1.14 ps at tt and 1.37 to 1.80 ps at ss.

Halving the switches of coarse bits 2 to 4 took a similar 19 ps off code 0, but the smaller switches limited the charging current at ff and cut bits 2, 3 and 4 by 22%, 13% and 6% there, so that change was not kept.
