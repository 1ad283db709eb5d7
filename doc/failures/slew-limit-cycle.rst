Slew limit cycle in the transistor loop
=======================================

In the closed loop on transistors at tt, the fine code cycled 8, 12, 16, 16, 16, 12, 8, 8 around the lock code 12, and the lock flag stayed low. At ss the same cycle ran the fine code down to 0 at coarse 0. The detector's count moves by 5.5 counts a picosecond, so it saturates about 1.5 ps either side of lock, and the slew step of 4 fine units moves the line by 3.4 ps at tt (5.6 ps at ss). Each slew therefore jumps across the linear range, and because the controller registers pd, the count that stops the slew arrives one update late and every slew overshoots by one more step.

The controller's testbench did not show it, because its model used a 0.5 ps fine unit and a 12 ps coarse step set by hand. Set to the transistor figures of each corner (line delay at coarse 0, coarse step, fine unit and a threshold spread fitted to the detector gain, from the sign-off run of commit 1cc29e9), the same testbench with the old controller cycles over fine 1 to 10 at ss and never locks, as the transistors did.

The fix has two parts. The first count that is no longer saturated in the slew's direction takes back the step taken blind in the update before, and the count after the take-back, which was sampled on the code taken back, is passed over. The slew step is 2 units (GAIN reset 0x24 at the time, 0x25 since the shift was taken from the exact closed loop), so that one step stays inside the linear range at every corner (2.8 ps at ss). On the fitted model, starts 3 and 5 units either side of the period code lock within 8 to 14 updates at tt, ss and ff, and fine then moves over at most 2 units.
