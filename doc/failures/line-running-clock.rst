Pulses lost under a running clock at ss
=======================================

At ss a 4.0 GHz clock lost its pulses in the line from coarse 8 at fine 0 (about 57 ps a cell, so a half period of 2.2 cell delays), and a 2.5 GHz clock lost them at coarse 31 with full fine. A running-clock hold therefore runs at 4.0 GHz only where a half period covers three cell delays, and slower elsewhere. The lock codes at 4.0 GHz are far below these codes at every corner.
