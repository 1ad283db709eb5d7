Jitter window before the steady dither
======================================

The loop bench sized its run from the model's first settling, an 8-update window and five updates of margin. In the sign-off run of commit acbcdb9 fine held one value through the window at tt and ff (0.001 and 0.002 ps of jitter) and moved one unit just after it, so the window never held the accumulator's steady dither and the detector and divider could not kick the loop through the supply, which was ideal.

The steady dither was then taken from the model: the first update after which coarse, fine, accumulator, count and lock flag repeat with one period to the end of a 160-update response. From a phase step of half the detector's linear range on the fits of that run, the model reaches it after 18, 38 and 61 updates at tt, ss and ff, with dithers of 8, 10 and 6 updates. Near lock the count differs from ZERO by one or two counts, so at shift 5 the accumulator creeps by 1/32 to 2/32 of a unit an update, and at ff two fine codes share a count of 4 against a ZERO of 3. A run that long, plus a whole dither, costs 26 to 67 updates, or 55 to 140 ns of the loop deck, against about 40 ns in the 20 CPU-minutes given to the loop.

Fix
---

The bench now runs the transistor deck twice. The first run takes the phase step for the comparison with the model (8 updates). The second starts at a fine code of the model's steady dither, chosen so that the model's own response from it turns steady soonest, and its window of whole dither periods (at least 6 updates) starts at the update where the model says that response has stopped moving. Both runs put the DLL on the supply network of the circuits, and the second gives the lock flag, static error, jitter and power. This is the specification's two-run fallback with the phase step kept on transistors.

Placing the second run by the fitted model alone failed at ff (development run r2_ff, schematic). The transistors' line was 0.85 ps longer than the model's at the step's codes (see the note on model agreement), so at the model's steady code (fine 22) the count read 0, the controller slewed, and the loop came back to fine 19 only in update 9. In the window fine held 19 while the accumulator crept by 2/32 a unit an update, which is the fault this note began with. At ss the model's code (19) was one unit long, and fine stepped from 18 to 17 inside the window.

The offset is now measured in the first run: the median, over the update intervals that hold one code throughout, of the transistors' tap4 error less the model's at the same code. The model's detector thresholds are moved by that offset, which is the same as lengthening its line, and the moved model chooses the second run's start, its settling and its window. On the logs of the r2 runs the offset is 0.66, 2.26 and 0.84 ps at tt, ss and ff, and the moved model puts the steady dither at fine 2 to 3, 16 to 17 and 19 to 20, where the transistors held or crept toward. The figure of model agreement still comes from the fit as measured.

With this placement (development runs r3_tt, r3_ss and r3_ff, schematic), the second run started at fine 2, 17 and 20, and at every corner the transistors' count met ZERO from the first update on, so fine and the accumulator held still through the window. The jitter in the window, 0.11 to 0.14 ps on the worst phase, is the kick-back of the detector, divider and drivers through the supply network (about 0.001 ps on the ideal supply before), and the rail across the block moved by 1.7 to 3.8 mV peak to peak.

One run a corner
----------------

The two runs were later merged to save the second deck's start-up and its local placement (see the note on the run cost). The single run starts at the same phase step as before, holds the 8 compared updates, carries on until the model's response to that step has stopped moving, and ends with a window of whole dither periods. The line offset and the moved model are no longer needed, because nothing is placed from the first run.

Taking instead the step start whose model response turns steady soonest (35 to 65% of the way to saturation, either side) saved up to 7 updates, but at ff it started at fine 11 instead of 18, where the transistors' line, 0.6 ps longer than the model's, took the count from 9 to 7 at the first fine step and the model agreement came to 22.7% against 20% (development run cs_loop_ff, schematic). It was not kept, because the comparison must not change with the run's length.
