Divider stall at the slow-cold crossing
=======================================

At ss, -40 C and 0.665 V, with every transistor on the named seed anchor (4217), the arbiter bench stopped with "no sample in cal_c0, cal_4g0, sweep" (crossings run ss_cold on the circuits of commit acbcdb9, schematic). In its waveforms smp_en toggles at 0.11, 0.70, 0.94 and 1.44 ns, then not again until 11.57 ns, although the 4.0 GHz groups run from about 0.3 to 10.7 ns. In the crossings run of commit b3aad25, before the divider carried mismatch, the same point met every row.

The divider bench reproduces it on its own. At 4.4 GHz from the input buffer, the anchor seed's ck_div rises at 0.10, 0.69 and 1.15 ns and smp_en at 0.11, 0.68, 0.90 and 1.35 ns, and neither rises again in the run, while the other seven seeds count. The bench gave 10 wrong periods, 5 on each output, both with a largest step of 1.25 ps (run dv_div_old_ss_cold, schematic, 3.2 CPU-minutes) and with the bench's 2.5 ps (run dv_div_old2_ss_cold, 1.9 CPU-minutes).

Cause
-----

Each single-clock (TSPC) flop held its output with a keeper of one fin at l=80n against a one-fin evaluating stage. At the slowest, coldest devices that ratio leaves little drive to flip the output, and the anchor's threshold offsets tip one flop over, so the counter stops. The kit has one gate length, so the 80 nm keepers were also off the kit.

Fix
---

dll_div8 is now four static master-slave flops of C2MOS stages. Every clocked stage is a two-fin stack, and every hold stage is clocked, so no device ever fights another. Each flop has its own pair of clock inverters, fed by a two-stage buffer on ck_ref whose largest fan-out is 4. The next-state logic is the one the TSPC counter had, so every unused state enters the count within five clocks. The new divider gives 0 wrong periods at the failing point (run dv_div_ss_cold, schematic, 2.7 CPU-minutes), and 0 at tt, ss and ff at both -40 and 125 C (runs dv_div_tt_cold, dv_div_tt_hot, dv_div_ss_hot, dv_div_ff_cold and dv_div_ff_hot, schematic, 2.6 to 2.9 CPU-minutes each). At the crossing itself the arbiter bench now runs through, with a sampling margin of 50.0 ps, an smp_en separation of 68.9 ps and a zero count of 7 at every rate (run dv_arb_ss_cold, schematic). Its mux-pair deck still gives 0.72 ps of offset that calibration cannot see, which the divider does not touch.

