Ideal code sources on the arbiter bench's cells
===============================================

The arbiter bench drove the switch gates of its four delay cells (the two lead cells and the next cell on each) straight from ideal sources with 10 ps edges, while the line bench already went through the code drivers. The bench now puts one set of code drivers between its code sources and the cells. The cells take fine units 4i+2 and 4i+3 alone, so the driver inputs of the other fine units are held low. Each driver output carries four cells against the line's ten, which leaves its code edges faster than in the line.

At tt no figure moved by more than 0.001 (one run each, seed 4217, lock code 6/6). The deck took 5% more CPU, which is within the spread that the shared machine gave the same line decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal sources
     - Code drivers
   * - Zero-point count
     - 10
     - 10
   * - Sampling margin
     - 39.794 ps
     - 39.793 ps
   * - smp_en separation
     - 62.874 ps
     - 62.873 ps
   * - Detector gain
     - 3.5 counts/ps
     - 3.5 counts/ps
   * - Threshold sigma
     - 1.5703 ps
     - 1.5704 ps
   * - Path offset
     - -1.5753 ps
     - -1.5748 ps
   * - Kick-back, peak to peak
     - 0.0079 ps
     - 0.0086 ps
   * - Arbiter deck CPU
     - 266 s
     - 279 s
