Model agreement with the wide line cells
========================================

With the delay cells at five times the first cut, the loop bench at tt misses the model agreement: 37.0% against 20% (run ln_loop2_tt, schematic, against 8.1% for the first cut). The bench reads the transistors' line 1.44 ps longer than the model's at the phase step's codes, so the transistor detector counts 9 where the model counts 11 and the model's integrator runs ahead.

Cause
-----

The line now draws about 3.5 mA from the supply network, against 1.5 mA, and the run reads a supply droop of 8.3 mV. The model's line comes from the line bench, which runs on an ideal supply, so the loop's line runs slower by the droop.

Attempt
-------

A grid of 0.2 ohm a rail (from 0.5 ohm) and 50 pF of decap (from 20 pF, with 0.4 ohm of finger resistance) cut the line offset to 0.56 ps and the droop to 3.6 mV, but the model error rose to 72.3%, and the lock flag rose one update into the steady window, so the run read no lock (run ln_loop3_tt). The supply network was set back to its first sizes. The model's line also reported "coarse 0 lies outside the local fit at coarse 8" on every step response. That came from the step run's reset state with the line gated (see the failure note on the line model's reset code on a local fit), not from the comparison.

The same stiffer network was run with the one-deck loop bench at ss and ff (development runs pre_loop_ss and pre_loop_ff, schematic). Both locked, with static errors of 0.92 and 0.52 ps and deterministic jitter of 0.12 ps, but the first counts of the run read 16 at ss and 0 at ff where the model reads 3 and 2, and the agreement read 173% and 117%. From the third update on, the transistors' counts follow the model's within one count. The larger decap rings longer after the supply's 100 ps ramp (about 0.9 ns against 0.4 ns), and the controller, released at 1 ns, registers its first samples on that ring. The run at tt timed out under the machine's load.

With the first network the one-deck bench read 65% at ff in a sign-off run that was stopped, and its transistors, whose line ran longer than the model's, had not settled when the window opened at the model's steady update, so the lock flag was low in the window's first update and the run read no lock. The sign-off therefore keeps the stiffer network, which brings the line within 0.6 ps of the model's, and opens the window 8 updates after the model turns steady. In the sign-off run of commit 28e6960 the loop locks at every corner on it, with static errors of 0.58, 0.95 and 0.25 ps, and the agreement reads 8.1% at tt, 173% at ss and 117% at ff. At tt the first count is 16 where the model reads 11, and from the second update the counts follow the model's within 2. A later release of the controller on the stiffer network, so that its first samples fall after the ring, is the next attempt.

Clean start
-----------

The ring was larger than a ring of the decap alone. The deck ramped the supply in 100 ps into the package inductance and 50 pF of decap, which rang the block's rail up to 1.2 V at 0.5 ns and kept it ringing by 20 to 60 mV until about 3.5 ns. The controller enabled the line only at its release, so the line also started from rest there, and the current step of its 3.5 mA rang the network again. The first counts were sampled 1.7 ns after that start: in the sign-off run of commit 28e6960 at ff the rail read 667 to 788 mV around the first sample, and the transistors' tap error read 3.6 ps at the first update where the model's reads 1.7 ps. A later release alone would have kept the line's own start ahead of the first samples, so it was not run to its end (run relC was stopped).

The co-simulation wrapper now writes the preset and the track-only start on its private clock at the start of the run, so the line runs on the preset codes from the first picoseconds and draws its current through the supply's ramp. The deck ramps the supply over 2 ns, about two periods of the package resonance, and hands the controller its clock at 3.5 ns. In the sign-off run of commit 11415f2 at ff the rail overshoots by 40 mV at 2.5 ns, rings by 12 mV at the release and lies within 3 mV of its level by the first samples near 5 ns. Nothing in the controller changed.

.. list-table:: Loop bench with the clean start (schematic), against the sign-off run of commit 28e6960
   :header-rows: 1

   * - Corner
     - Run
     - First counts, transistors and model
     - Model agreement
     - Static error
   * - ss
     - relD_loop_ss
     - 3, 3, 3, 3 and 3, 3, 3, 3 (16, 4 and 3, 3 before)
     - 11.4% (173% before)
     - 0.956 ps (0.95 ps)
   * - ff
     - relD_loop_ff
     - 1, 2, 2, 2 and 2, 2, 2, 2 (0, 0 and 2, 2 before)
     - 20.97% (117% before)
     - 0.256 ps (0.25 ps)

At tt the same run stopped one update short of its window, because the first update now comes up to two updates after the release (7.3 ns at tt) and the run was still sized for a first update by 6.1 ns (run relD_loop_tt); the run is now sized for one at 7.5 ns. Its first three counts read 11, as the model's do.

At ff one count boundary is left. From the third update the transistors' line lies within 0.03 ps of the model's (tap errors of 1.17 and 1.14 ps at fine 20), but the transistors' detector reads 2 there where the model's reads 4, and reads 4 only at fine 19, about 0.25 ps further on. The model's thresholds at -1.24 and -1.61 ps of lead lie beyond the fit's quarter-unit grid of two units (1.25 ps at ff), on leads 0.5 ps apart. A grid a quarter unit apart out to 3 ps moved them to -1.30 and -1.55 ps, and the model read the same counts, so the agreement read 20.97% again (run relE_loop_ff, with the same figures at ss in relE_loop_ss); that grid cost 49 to 192 s of CPU a run and was not kept. The threshold sweep steps the lead by moving the input edge once a cycle, while the loop holds its lead for eight cycles at a steady period. An arbiter deck at ff on the loop's code 15/18 that held each lead for eight cycles, 0.125 ps apart from -0.50 to -1.61 ps of measured lead, read the same count in every cycle of each hold: 4 from -0.63 to -1.24 ps, 3 at -1.36 and -1.49 ps and 2 at -1.61 ps, as the stepped sweep's thresholds give (development run relF_arbiter_ff, 432 s of CPU; a script of that run alone, not kept). The detector alone therefore reads as the model does, and the two counts are lost in the closed loop's surroundings: its supply network, which droops 5.1 mV at ff where the arbiter deck runs on an ideal supply, or the path from the taps to the arbiters in the whole DLL. Measuring the thresholds on the loop's own supply network is what is left.

The sign-off run of commit 11415f2, with the clean start and the window 2 updates after the model's settling, reads 1.35% at tt, 11.4% at ss and 20.97% at ff, and 6.9% at tt with the arbiter bank's wire loads doubled (24.1% before, reported only), with static errors of 0.58, 0.94 and 0.26 ps and 0.20 ps. The miss at ff stands in the pending list.

On the offset ladder with outer steps of 0.14 fF (failure note on the calibration count outside 3 to 13) the loop bench's phase step starts in the ladder's outer part, 5.46, 8.71 and 4.03 ps from the zero point at tt, ss and ff, and the transistors' integrator state reads as the model's at every one of the 8 compared updates, so the comparison reads 0% at every corner and with the doubled wire loads (sign-off run of commit b3b8310). The count boundary at ff that the model placed 0.25 ps off is no longer crossed by the compared updates, so the cause found above still stands for a step near the zero point.
