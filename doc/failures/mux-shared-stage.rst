Shared input stage of the detector mux
======================================

Each detector mux used to give each data input its own input inverter and pass gate ahead of one output driver. Calibration ties mux B to tap0 through its in1 stage and tracking takes tap4 through its in0 stage, so the mismatch between the two stages went straight into the static error. For the fixed seed the arbiter bench of the sign-off run of 464237e read a path offset of -1.57, +0.01 and -1.71 ps at tt, ss and ff (schematic), against 1.0 ps that the static-error budget gives the tap0 and tap4 paths. A second calibration state on tap4, averaged with the first, would only shrink this by about 1.4, and four times the fins only halves it.

The select now sits ahead of one shared input stage. Each input reaches the stage through a matched 2-fin SLVT pass gate, so calibration and tracking differ only by which pass gate is open. The input that is not selected drives a spare copy of the stage through a second pass gate, so every tap carries one open gate and one stage in either mode (see the failure note on tap loads that change with cal). The weak pull-up that delays the fall of the arbiter inputs sits in the shared stage and the output driver is unchanged. Mux A has the same structure with sel tied low, and the dummy muxes of the line keep their wiring (both inputs on one tap, sel low).

The arbiter bench measures the offset that calibration cannot see on a deck of its own, with one mux pair for each of the 8 named seeds. Each pair has its own tap0 and tap4, each from an input buffer and a lead cell at the lock code and loaded by the next cell, a phase buffer with 36 fF and the pair's two mux inputs, and it carries its seed's mux offsets. The arbiter inputs are loaded by SLVT gates of the same fin count as the 16 arbiters, and the sampling clock and the flops are left out on both sides alike. The deck runs four cycles in tracking and four in calibration at the 4.0 GHz lock code and compares the skew of the arbiter inputs, less the skew of the taps, in the last two cycles of each mode. On the old mux it read -1.59 and +0.03 ps for the fixed seed at tt and ss, against -1.57 and +0.01 ps from the full bench's path offset. Over the 8 named seeds the old mux gave 5.78 ps at tt (mean -0.86 ps, sigma 1.64 ps, worst ember at -2.42 ps) and 7.41 ps at ss (development runs of the mux-pair deck at the lock codes of the arbiter bench runs below, schematic).

.. list-table:: Arbiter bench on the shared-stage mux (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Offset calibration cannot see, \|mean\| + 3 sigma over 8 seeds
     - 0.335 ps
     - 0.433 ps
     - 0.230 ps
   * - Mean and sigma
     - -0.028 ps, 0.103 ps
     - -0.032 ps, 0.134 ps
     - -0.020 ps, 0.070 ps
   * - Worst seed
     - garnet, -0.196 ps
     - garnet, -0.246 ps
     - garnet, -0.136 ps
   * - Fixed seed, mux pairs and full bench path offset
     - -0.075 ps, -0.079 ps
     - -0.085 ps, -0.084 ps
     - -0.059 ps, -0.062 ps
   * - Late-fall node below vdd before an input rise, worst
     - 0.0 mV
     - 5.6 mV
     - 0.0 mV

The runs are build/c_arb_tt, build/c_arb_ss and build/c_arb_ff of the arbiter bench on the rebuilt mux. The sampling margin (40.5, 30.5 and 31.0 ps), the smp_en separation (40.8, 60.3 and 27.9 ps) and the sign of the count for 5 ps of tap4 offset stay met, and the detector gain at the zero point is 3.0, 2.5 and 3.0 counts/ps. The calibration count of the fixed seed is not met (see the failure note on the zero count).

On the coarse bank with binary carries the bench reads the same offset at tt and ff (0.335 and 0.229 ps, runs build/m1_arb_tt and build/m1_arb_ff, schematic). The sampling margin is 30.0 and 30.8 ps, the smp_en separation 26.1 and 19.0 ps and the gain 3.5 and 3.0 counts/ps, at lock codes of coarse 4, fine 14 and coarse 12, fine 25 at 4.0 GHz. At ss the bench stops before its decks (see the failure note on the arbiter bench at ss), and the mux-pair deck alone reads 0.434 ps at coarse 0, fine 0.

The bench now costs 10 to 10.5 CPU-minutes a corner, against 4.3 to 5 before. The mux-pair deck takes 126 to 134 s, the calibration at 3.2 and 2.5 GHz lengthens the bench's own deck from about 12.7 to 18.35 ns (379 to 389 s), and the lock codes of three rates take 74 to 96 s.
