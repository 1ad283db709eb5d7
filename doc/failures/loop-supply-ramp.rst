Controller started on the supply ramp
=====================================

With the DLL on its supply network, the first loop runs at tt, ss and ff stopped in the bench (development runs r1_tt, r1_ss and r1_ff, schematic). The 100 ps supply ramp charges the block's rails through 0.4 nH of package, so the die rail overshot to 0.86 V and the die ground bounced by 0.24 V, ringing for about 1 ns. The divider gave edges during the ringing, and the co-simulation wrapper, which released the controller at 60 ps and counted two divider edges before handing it the clock, began tracking at 134 ps. Its first counts read 0 and 16, the controller slewed, and at tt the phase step started from coarse 5, fine 18 instead of the preset coarse 6, fine 0. The bench then found no tap edge in the first update interval and failed.

Fix
---

The deck now releases the controller at 1 ns, after the ringing has died down, and the wrapper counts one divider edge before the handover instead of two, because the clock, the divider and the sampling clock are already running by then. The first tracking update comes about 1.8 ns later than before. The phase-step run is sized for the latest divider phase (first update at 7.1 ns), and the run from the steady dither takes the first update time from the phase-step run, because both decks start alike.
