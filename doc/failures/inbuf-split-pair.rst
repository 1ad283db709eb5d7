Split pair against the gate's pull-up
=====================================

The delay cell at five times the first cut has 20-fin rail inverters, so the input buffer's line drivers went from 2 to 10 fins a device. The first sizing also took the split stage and the aligning cross-coupled pair from 1 to 3 fins and left the gate stage at 2 fins of pull-up. The line then passed no clock pulse: in the line bench's probe at tt (development run, schematic) lin_t never rose between 100 and 722 ps, and the bench stopped there.

Cause
-----

split_t is reached from gate_n through a pass gate, so gate_n's 2-fin pull-up drives split_t through the pass gate while the pair's NMOS holds it low until split_c has fallen. At 3 fins the pair won that ratio, and split_t stayed low.

Fix
---

The pair stays at 1 fin, as in the first cut, and the split stage takes 2 fins, which keeps the pull-up ahead of the pair and the split stage's fan-out into the 10-fin drivers at 5. The line bench's probe at tt (development run, schematic) then read lin_t edges of 10.5 ps (rise) and 9.0 ps (fall), 20 to 80% at code 0, against 13.4 ps and 28.2 ps on taps 1 to 4.
