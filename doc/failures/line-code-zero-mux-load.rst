Line at code 0 past the period with the shared-stage mux
========================================================

The shared-stage detector mux loads every tap more than the old mux (see the failure note on the tap load of the shared-stage mux). With it the line at coarse 0, fine 0 read 253.3 ps at ss under a running 4.0 GHz clock (line bench, run c_line_ss, schematic), against at most 250 ps in the specification and the plan's 230 ps. At that length the search locks at two periods.

Cause
-----

The mux adds a fixed load to every tap, and a fixed load moves code 0 more than the top of the range. Only the drive of the rails, the fixed loads and the bank's off-state load set code 0.

Attempts
--------

Each attempt ran the line alone on the bench's single-pulse schedule at the corner's models, with the shared-stage mux and the code drivers in place, and read tap0 to tap4 at code 0 and at coarse 31 with full fine (development runs base, sram, lvt, pl and nl, schematic). Before the change, code 0 on single pulses read within about 2 ps of the running-clock figure at ss.

.. list-table:: Development deck, schematic
   :header-rows: 1

   * - Delay cell
     - Code 0 at ss (ps)
     - Top at ss (ps)
     - Code 0 at ff (ps)
     - Top at ff (ps)
   * - RVT rails and keepers (commit 46557f4)
     - 254.4
     - 1209.8
     - 114.5
     - 461.1
   * - SRAM keepers
     - 252.9
     - 1200.2
     -
     -
   * - LVT rail inverters, SRAM keepers
     - 193.4
     - 892.0
     - 91.6
     - 360.8
   * - LVT pull-ups
     - 223.5
     - 1048.9
     -
     -
   * - LVT pull-downs
     - 220.8
     - 1035.9
     - 101.8
     - 407.7

The keepers fight little of each edge, so a weaker keeper gains only 1.5 ps and loosens the tie between the rails. LVT on all four rail devices takes a quarter off every delay, which would need about 22% more plate on every bit to keep the ff top above 410 ps, and a new trim of every carry. LVT on the pull-downs alone takes 13% off code 0 at ss and leaves the top at ff 2 ps short of 410 ps.

Fix
---

The rail pull-downs are now 4-fin LVT, and every plate of the coarse and fine banks is 5% larger, which holds the ratio of fine to coarse step. Every edge from tap to tap crosses as many pull-downs as pull-ups, so the duty from tap0 to tap4 is not changed. The device count of the line is unchanged.

The faster falls see less of bit 4's plate through its 5-fin switch, because that plate has the most capacitance per switch fin. With the 5% plates alone the 15 to 16 carry was 3.1 ps short of the mean step at tt and 1.9 ps short at ff (line bench, runs e_line_tt and e_line_ff1), which is about 4 fine units against the project's limit of 2. Bit 4 therefore takes 1.2% more plate (8.2 fF).

The line bench on the schematic netlists now reads as follows (runs f_line_tt, f_line_ss and f_line_ff, each at the nominal wire loads).

.. list-table:: Line bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code 0, running clock (ps)
     - 151.7
     - 225.1
     - 102.8
   * - Coarse 31, full fine (ps)
     - 682.0
     - 1080.0
     - 425.0
   * - Coarse overlap (steps)
     - 0.47
     - 0.47
     - 0.42
   * - Fine unit (ps)
     - 0.785
     - 1.289
     - 0.468
   * - Fine range (coarse steps)
     - 1.39
     - 1.32
     - 1.37
   * - Coarse step (fine units)
     - 20.9
     - 20.5
     - 21.2
   * - Carry spread (units)
     - 1.40
     - 1.84
     - 1.31
   * - Line power (mW)
     - 0.749
     -
     -

The line is monotonic at every corner. At tt the line takes 0.749 mW against 0.721 mW with the old mux and RVT pull-downs (run bank_after1_tt).

Under the running clock at tt the high time of tap_t falls by about 3.5 ps from tap0 to tap4 (waves of run f_line_tt), where it rose by about 3.3 ps with the old mux and RVT pull-downs (run bank_after1_tt). The LVT pull-downs leave a rise and a fall through one cell unequal, and the mux loads tap_t alone. The phase spacing bench will show whether this matters.

At the slow-cold crossing (ss at -40 C) the sweep of run f_line_ss_cold reads 199.1 ps at code 0 under the running clock (run f_line_ss_cold), well under 250 ps. The bench puts the 15 to 16 carry 2.90 units above the mean step (carry spread 2.90 units against the project's 2), against 1.0 unit short without the extra bit-4 plate, so the bit-4 trim that suits tt, ss and ff overshoots there. This is not fixed.
