Edge lost at the 15 to 16 handover
==================================

The line bench's running-clock run hands over from 15/31 to 16/11 and back at four clock phases. With the delay cell at five times the first cut, one of these switches loses an edge at tt and at ss (runs ln_line2_tt and ln_line2_ss, schematic). In a first run at tt (development run, schematic) the low pulse in flight shrank from about 170 ps at tap0 to 112 ps at tap3 and died before tap4, and the bench stopped there. The first cut hit the phases by 60.2 ps at tt and 86.0 ps at ss at the same handovers without losing an edge. At ff the new line hits by 29.15 ps (run ln_line2_ff).

Cause
-----

Bit 4 comes in and bits 0 to 3 and twenty fine units go out while an edge is in the line. A released plate clamps below vss on its rail's next fall and slows that fall, while the rise behind it is not slowed, so the low pulse shrinks segment by segment. The cause was not traced further. Code changes that land on edges in flight are the subject of design review N6, which asks that each segment's codes change in its rail's settled-low window.

Bench change
------------

The line bench now counts an edge lost at a handover as a hit of one whole period and writes its other figures, so range_low and the power are still measured. handover_jump then reads 326 ps at tt and 512 ps at ss.
