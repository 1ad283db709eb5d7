Phase spacing under mismatch
============================

The specification allows each adjacent phase spacing 5 ps from a quarter period at 4.0 GHz, as |mean| plus 3 sigma of a fixed-seed mismatch run. Over the spacing bench's 30 seeds the worst pair reads 8.21 ps at tt, 10.29 ps at ss and 6.87 ps at ff (runs s15_spacing_tt, s15_spacing_ss and s15_spacing_ff). The worst pair is ph180 to ph270 at every corner, with a mean of -0.84, -1.02 and -0.74 ps and a sigma of 2.46, 3.09 and 2.04 ps. The plan gave the random part 3.5 ps at 3 sigma, a sigma of about 1.2 ps, and the systematic part 1.0 ps.

The systematic part is within its budget. Without mismatch ph0 to ph90 is 0.70 ps long at tt and 1.06 ps at ss, and the other spacings are short by up to 0.70 ps. The random part is about twice its budget, and it comes from the line's delay cells and the phase buffers in similar shares. With mismatch on one block group at a time over the eight named seeds at tt (``make spacing-blocks LOCK="6 1"``, folder build/spacing_blocks_tt), the sigmas of the four pairs are:

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - ph0 to ph90
     - ph90 to ph180
     - ph180 to ph270
     - ph270 to ph0
   * - delay cells (lead, segments, dummy)
     - 1.06 ps
     - 1.12 ps
     - 1.13 ps
     - 0.99 ps
   * - phase buffers
     - 1.25 ps
     - 1.93 ps
     - 1.52 ps
     - 0.99 ps
   * - input buffer, code drivers and muxes
     - 0.13 ps
     - 0.06 ps
     - 0.04 ps
     - 0.09 ps
   * - every block (the same eight seeds in s15_spacing_tt)
     - 1.83 ps
     - 2.20 ps
     - 2.37 ps
     - 1.64 ps

The three groups added in quadrature give 1.64, 2.23, 1.89 and 1.40 ps, up to 0.48 ps under the run with every block, so eight seeds give each share only roughly. The study took 742 s of ngspice CPU.

The phase buffer's input stage has 4 fins a device, so its threshold sigma is 10 mV, and it drives the 44 fins of the output stage, which makes its delay sensitive to that offset. Every spacing takes the difference of two buffers, so their share is about 1.4 times one buffer's sigma. The delay cell's main devices have 4 fins, its keepers and bank switches 1 to 6, and each spacing holds two cells.

Halving the random part needs about four times the fins in the phase buffer's input stage and in the delay cell's rail inverters and keepers. The wider buffer input loads every tap more, and the wider cells change the line's range, whose code-0 delay at ss is 236.5 ps with the detector input routes (line bench run s15_line_ss) against the specification's 250 ps and whose longest delay at ff is 427.8 ps against 400 ps. Scaling each cell's devices and bank plates together would keep its delays at about four times the line's power, so the sizes must be chosen against range_low, range_high and analog_power together.

Attempts
--------

Three sizings were run on the spacing bench at tt, each on a clone of commit 4fb4f4a with only the cell files changed (development runs, schematic, the same 30 seeds). None was kept, because each changes the line's range and power and would need every bench at every corner again.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lock code at 4.0 GHz
     - Worst pair, mean plus 3 sigma
     - Sigma of the worst pair
     - Fine move without mismatch
   * - As built
     - 6/1
     - 8.21 ps
     - 2.46 ps
     - 0.066 ps
   * - Phase buffer input stage at 8 fins a device
     - 5/15
     - 7.07 ps
     - 2.07 ps
     - 0.078 ps
   * - Delay cell at twice its fins, junctions and plates
     - 7/1
     - 6.50 ps
     - 2.00 ps
     - 0.076 ps
   * - Both
     - 6/18
     - 5.24 ps
     - 1.59 ps
     - 0.078 ps

The worst pair stays ph180 to ph270 in every attempt. Both changes together take the sigma down by about the square root of two that the doubled fins predict, and the figure at tt misses 5 ps by 0.24 ps. The ss figure runs about 1.25 times the tt one on the built line (10.29 against 8.21 ps), so meeting the specification at ss needs a tt figure near 4 ps, a sigma near 1.2 ps. That takes about three to four times the fins of the built cell and buffer input, with the line's power rising in proportion. The range rows and the analog power were not run on any attempt.

Fix
---

The delay cell now has five times the first cut's fins, junctions and plates, with its code drivers scaled alike, and the phase buffer tapers from a 16-fin input through four stages of fan-out 1.4 to 3.7 (see "Phase buffers on the complement rail" for why four). The net loads stay at 0.15 fF, so bits 1 to 4 and the fine plate were trimmed again (see the comments in the delay cell). The spacing bench on these circuits (schematic, the same 30 seeds) reads:

.. list-table::
   :header-rows: 1

   * - Corner, run
     - Lock code
     - Worst pair
     - Mean
     - Sigma
     - Mean plus 3 sigma
     - Fine move without mismatch
     - CPU
   * - tt, ln_spacing4_tt
     - 8/6
     - ph0 to ph90
     - -0.36 ps
     - 0.87 ps
     - 2.96 ps
     - 0.078 ps
     - 561 s
   * - ss, ln_spacing4_ss
     - 3/13
     - ph0 to ph90
     - -0.68 ps
     - 0.95 ps
     - 3.52 ps
     - 0.118 ps
     - 691 s
   * - ff, ln_spacing4_ff
     - 16/1
     - ph180 to ph270
     - -0.15 ps
     - 0.93 ps
     - 2.94 ps
     - 0.056 ps
     - 570 s

The sigmas of the four pairs are 0.77 to 0.95 ps at tt, 0.85 to 1.07 ps at ss and 0.78 to 0.93 ps at ff. The spacing at ss moves with the fine code by more than the project's 0.1 ps (see "Phase spacing moves with the fine code at ss").
