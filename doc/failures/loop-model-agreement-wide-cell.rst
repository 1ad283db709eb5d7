Model agreement with the wide line cells
========================================

With the delay cells at five times the first cut, the loop bench at tt misses the model agreement: 37.0% against 20% (run ln_loop2_tt, schematic, against 8.1% for the first cut). The bench reads the transistors' line 1.44 ps longer than the model's at the phase step's codes, so the transistor detector counts 9 where the model counts 11 and the model's integrator runs ahead.

Cause
-----

The line now draws about 3.5 mA from the supply network, against 1.5 mA, and the run reads a supply droop of 8.3 mV. The model's line comes from the line bench, which runs on an ideal supply, so the loop's line runs slower by the droop.

Attempt
-------

A grid of 0.2 ohm a rail (from 0.5 ohm) and 50 pF of decap (from 20 pF, with 0.4 ohm of finger resistance) cut the line offset to 0.56 ps and the droop to 3.6 mV, but the model error rose to 72.3%, and the lock flag rose one update into the steady window, so the run read no lock (run ln_loop3_tt). The supply network was set back to its first sizes. The error does not fall with the offset, so the cause is not the droop alone. The model's line also reports "coarse 0 lies outside the local fit at coarse 8" on every step response, which was not traced.
