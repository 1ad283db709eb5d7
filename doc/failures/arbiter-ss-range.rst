Arbiter bench at ss after the coarse bank change
================================================

With the coarse bank with binary carries, the arbiter bench at ss stops in its search for the lock codes with "no measured code reaches 250.0 ps" (run build/m1_arb_ss, schematic). Its probe reads the line from 256.6 ps at coarse 0, fine 0 to 1210.3 ps, so the shortest line is already longer than one period at 4.0 GHz and no code locks there. The zero count, the sampling margins and the gain at ss are therefore not measured on this bank.

The mux-pair deck alone still runs at ss at coarse 0, fine 0. It gives an offset that calibration cannot see of 0.434 ps (mean -0.032 ps, sigma 0.134 ps, worst seed garnet at -0.247 ps) and leaves the late-fall node 5.7 mV below vdd before an input rise (development run, schematic).

Nothing is changed yet. The shortest line at ss has to come down by at least 7 ps. The mux's share of it is about 4 times its load on one tap (see the failure note on the tap load of the shared-stage mux).
