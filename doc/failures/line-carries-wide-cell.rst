Coarse carries of the wide cell
===============================

With the delay cell at five times the first cut, the line bench's carry spread misses the project's 2 units at every corner (runs ln_line2_tt, ln_line2_ss and ln_line2_ff, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Carry spread
     - Worst carry
     - Carry 7 to 8
     - Carry 15 to 16
     - Carry 23 to 24
   * - tt
     - 2.22 units
     - 23 to 24
     - 19.13 units
     - 19.96 units
     - 23.32 units
   * - ss
     - 3.55 units
     - 16 to 17
     - 18.38 units
     - 19.01 units
     - 23.13 units
   * - ff
     - 2.88 units
     - 15 to 16
     - 19.53 units
     - 18.72 units
     - 23.63 units

Cause
-----

Three effects add up. Bit 3 now carries 0.77 fF of plate a switch fin against 0.59 to 0.62 fF for bits 0 to 2, because its plate was raised by 14% in the trim for the 0.15 fF nets, so its step grows faster than theirs as the edges slow: carry 7 to 8 is about 2 units short and carry 23 to 24 about 2 units long. The bit-0 carries also rise along the codes, from about 20 to about 22.4 units at ff, because the fine plates are small against their switches and see their whole plate at every edge rate. Finally, the sweep reads the first edge after a large release long. Run again with repeated points at ss (development run rep_ss, schematic), 16/0 read 619.4 ps on its first edge and 598.2 and 599.6 ps on the next two, and 16/32 read 658.5 and then 654.6 ps. Carry 16 to 17 at ss and the small fine range at coarse 16 (36.7 ps against 48.1 and 53.5 ps at coarse 15 and 17) come from that reading.

Attempt
-------

Bit 3 at 36 fins (0.64 fF a fin) was run on the sweep's carries at ff (development runs base_ff and t1_ff, 58 s of CPU each, which reproduce the full sweep within 0.12 units): carry 7 to 8 went from 19.52 to 19.97 units, 15 to 16 from 18.60 to 19.73 units and 23 to 24 from 23.72 to 22.34 units. It was not built, because every bench would have to run again and the reading at 16/0 keeps ss over 2 units. Smaller fine switches (2 fins, 0.65 fF plate) did not flatten the rise of the bit-0 carries.
