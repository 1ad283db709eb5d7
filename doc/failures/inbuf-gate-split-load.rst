Gate stage under the wider split
================================

With the split stage at 2 fins, the gate stage (2-fin pull-up, 3-fin stacked pull-down) drove twice its first load. Its rise slowed more than its fall, so lin_t fell late and rose on time, and every low pulse lost its width in the input buffer. In the line bench's sweep at tt (development run, schematic) the 60 ps low pulse of code 0 at full fine left lin_t 34 ps wide and died at tap3, so the bench stopped there. At ss the pulse of code 0 at fine 0 did not reach lin_t at all.

Cause
-----

The input buffer had been balanced for equal rise and fall delays to lin_t on its first load (see "Input duty cycle through the gate"). Doubling the load on gate_n through one device of each polarity breaks that balance, and the slow corner makes it worse.

Fix
---

The gate stage now has 4 fins of pull-up and 5-fin stack devices for about twice its first load. On a bench of the input buffer driving the lead cell and the next cell (development deck, schematic, no mismatch) a 60 ps low pulse at the source leaves lin_t as follows:

.. list-table::
   :header-rows: 1

   * - Input buffer
     - tt
     - ss
     - ff
   * - First cut, on the first-cut cell
     - 57.6 ps
     - 49.4 ps
     - 59.7 ps
   * - 2-fin split, 2/3-fin gate
     - 50.7 ps
     - lost
     - not run
   * - 2-fin split, 4/6-fin gate
     - 57.7 ps
     - 51.1 ps
     - 59.3 ps
   * - 2-fin split, 4/5-fin gate (built)
     - 60.9 ps
     - 55.5 ps
     - 61.8 ps

The 4/6-fin gate was built first, and with it the spacing deck at tt found no operating point for the seed flint, while 4/5 fins converged for every seed (see "Operating point of the line with 20-fin cells"). With the built gate the delay from ck_in to lin_t is 52.0 ps (fall) and 52.9 ps (rise) at tt, against 56.3 and 53.8 ps for the first cut.
