Divider stall at the slow-cold crossing
=======================================

At ss, -40 C and 0.665 V, with every transistor on the named seed anchor (4217), the arbiter bench stopped with "no sample in cal_c0, cal_4g0, sweep" (crossings run ss_cold on the circuits of commit acbcdb9, schematic). In its waveforms smp_en toggles at 0.11, 0.70, 0.94 and 1.44 ns, then not again until 11.57 ns, although the 4.0 GHz groups run from about 0.3 to 10.7 ns. It toggles on every eighth edge again in the 3.2 and 2.5 GHz groups, whose counts are 4 and 3. ck_smp follows smp_en, so no 4.0 GHz group holds a sample. In the crossings run of commit b3aad25, before the divider carried mismatch, the same point met every row.

Cause
-----

Not traced. The divider (a synchronous counter of four single-clock flops) stops counting at 4.0 GHz at that crossing and counts again at 3.2 GHz, so one of its flops or its self-start gate runs out of time within a 125 ps phase with the anchor's threshold offsets at the slowest, coldest devices. The same point also shows 0.71 ps of offset that calibration cannot see (8 named seeds) and a carry spread of 3.10 units, both over their project rows, and the line bench's 15 to 16 carry there is the one noted in the pending list.

Fix
---

None yet. The crossing stays listed in the pending list with these figures. The divider's flops need the margin at 4.0 GHz measured over the named seeds at ss and -40 C, on a bench of its own, before a resize.
