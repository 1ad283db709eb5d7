Design review
=============

The plan of the DLL was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner with real loads. Each row below is a case that broke the plan, the fix that was taken, and the bench or run that covers it. A second reading of the plan added rows S1 to S4, a reading of the first closed loop on transistors added the L rows, a reading of the loop with its fitted model and corners added the M rows, a reading of the phase spacing, the wire loads and the controller's mode changes added the N rows, and sampled estimates of the calibration count and of the rest point after calibration added rows C1 and C2. Two of their fixes (calibration after the search, and the first-lock flag) change the loop operation of the plan, and that change has not yet had a review of its own. Severity is high when the case stops lock or misses a binding row, and medium when it costs margin.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 2 to 8 counts a fine unit, a shift of 4 or 5 gives the wanted gain, but ``(count - ZERO) >> GAIN`` of a count error below 14 rounds to zero, so the loop never moves up. A shift of 3 overshoots to 40 to 80 MHz of bandwidth.
     - high
     - The error is integrated in an accumulator with 5 fractional bits, and only its carry steps the fine code. Two saturated counts in a row switch to a slew step of at most half the detector's linear range.
     - Controller testbench (constant errors of plus and minus 3 counts, saturated count), closed loop at every corner, and the model bench's loop_bw_mhz and counts_per_unit at every corner.
   * - R2
     - At ss the arbiter inputs lag ck_ref by about 60 ps and a balanced latch needs 10 to 20 ps more, so a sampling clock 30 to 40 ps after ck_ref finds every latch undecided. Calibration then averages 0 or 16 and fails.
     - high
     - ck_smp is taken from the tap0 detector path itself, gated once in eight cycles by smp_en and delayed, with 10 ps of margin to the latest decision and to the earliest input fall.
     - Arbiter bench at every corner, 2.5 and 4.0 GHz (sample margin, zero count, count sign at plus and minus 5 ps).
   * - R3
     - At ss and 4 GHz with 240 ps at code 0, code 0 reads tap-leading once and code 1 input-leading, so a sign taken over two codes is never confirmed and the search locks 180 degrees off. At ff and 2.5 GHz a line that reaches 400 ps only at full fine shows no change at fine 0.
     - high
     - Both samples are taken at one code. At code 31 still tap-leading, fine goes to full scale for one more test. Cold lock grows to 224 updates.
     - Controller testbench: cold starts at 4.0 GHz with delay(0,0) from 230 to 249 ps and at 2.5 GHz with delay(31,32) from 401 to 431 ps. Model bench: cold start at 2.5 and 4.0 GHz and the rate sweep at every corner.
   * - R4
     - tap0 driven by the input buffer has a faster edge than tap4 driven by a loaded cell. A mux delay moves with its input edge, by about 2.6 ps between ss and ff, and a calibration with both muxes on tap0 cannot see it. Static error reaches about 4.9 ps.
     - high
     - A lead delay cell on the line's codes and with a tap's load drives tap0, so tap0 has the edge of every other tap.
     - Closed loop static error at every corner.
   * - R5
     - With fine units placed round-robin, at fine 4k + 1 one segment carries an extra unit and is 0.75 unit long, which adds up to 0.75 ps to the spacing error.
     - medium
     - Each fine unit is split into four equal loads, one in every segment.
     - Line bench, segment spacing over four consecutive fine codes.
   * - R6
     - The 0.15 fF net and the switch junction keep 74% to 96% of a small coarse bit switched in, so the 15 to 16 carry exceeds the fine range and overlap and monotonicity fail.
     - high
     - Every coarse bit and fine unit is sized on its effective capacitance, switched on less switched off, with switch and net included.
     - Line bench at every corner: all 32 codes at fine 0 and full fine, the 7 to 8 and 15 to 16 carries, least overlap.
   * - R7
     - At the lowest gain a 2 ps start error enters the lock window only after about 27 updates, so a 30-update transistor run ends unlocked. 170 ns of 800 devices costs about 50 minutes a corner.
     - high
     - The gain is held between 0.1 and 0.35 at every corner, the run length follows the expected settling, the bench writes a 4-update lock window, and flops are at most 12 devices. A short loop is timed at every corner before the run length is fixed.
     - The loop bench prints its ngspice CPU time (loop_cpu_s) and sizes its run from the fitted model's settling at each corner. In the sign-off run of commit acbcdb9 the loop bench took 22.5 to 29.1 CPU-minutes a corner against 20, and the whole run 42 minutes and 241 CPU-minutes against 30 and 150 (37 and 199 for commit 464237e), which stays open in the pending list. At shift 5 the gain per update is 0.112, 0.067 and 0.073 at tt, ss and ff, below the 0.1 to 0.35 of this row at ss and ff, which the model bench's cold lock and relock figures cover.
   * - R8
     - At 2.5 GHz the forwarded clock can stop 4 ns after sleep rises, before the synchroniser sees sleep, so standby is never entered and locked stays high.
     - high
     - Sleep needs 4 controller cycles of running clock, stated as an interface requirement. locked falls at once with sleep, and every register holds in standby.
     - Controller testbench cases: standby with 15 ps of drift either way and the clock stopped in standby, a clock that stops one cycle after sleep, and a sleep pulse while the clock is stopped.
   * - S1
     - Reset is released with sleep high, as before a first burst. On waking, the controller blanked and tracked from coarse 0, fine 0, about 128 ps at ff and 2.5 GHz, which is under half the period, so tracking ran the line to its bottom and stayed there. Sleep during calibration left cal high and ZERO unset.
     - high
     - A flag is set at first lock and cleared by reset and by every CTRL write. A wake with the flag clear restarts the fill, search and calibration.
     - Controller testbench: sleep through reset release, during the search, during calibration and during tracking before first lock, each followed by a lock.
   * - S2
     - The search sees only signs at fine 0, so it cannot measure the coarse step, and steps differ from code to code. At ss, bit 4 3% low makes the 15 to 16 step about 8.5 ps against a handover that removes 17 ps of fine, so ph270 jumps by about 6 ps while locked.
     - high
     - The handover uses one constant number of fine units (the STEP register), written from the line bench's mean coarse step. A line bench row that bounds the handover jump at every coarse code is not built yet.
     - Line bench handover_jump_ps at every corner (review row L8), still open. The ss fit's coarse step at coarse 7 is 18.4 units against STEP 20, which a controller testbench case shows as a listed miss.
   * - S3
     - The tap-leading band runs from half a period plus the sampling delay up to one period. With 17 ps coarse steps at ss and a sampling edge 10 ps before the input fall, the band at 3.9 GHz can hold no coarse code, so the search runs past one period.
     - high
     - The sampling edge must precede the earliest input fall by more than the largest coarse step plus the detector's range. The arbiter bench prints that margin (margin_fall_ps). A sweep of the search over 2.5 to 4.0 GHz needs the fitted model.
     - Arbiter bench margin at every corner, and the model bench's rate sweep (rate_sweep_failures) at every corner.
   * - S4
     - Calibration at coarse 0 sees detector edges about twice as fast as at the lock code, so a 20 mV threshold difference between the two detector paths leaves up to about 1.6 ps of skew uncorrected.
     - medium
     - The search runs first with the mid count as its sign threshold, and calibration follows at the code found. The closed-loop bench takes its zero point at the lock code.
     - Controller testbench case with a path skew that grows with the line delay. The arbiter bench and the model bench take the zero point at each corner's lock code.
   * - L1
     - The slew step of 4 fine units moves the line 2.0, 3.4 and 5.6 ps at ff, tt and ss, against a detector linear range of about 1.5 ps either side of lock. The registered count adds an update, so every slew overshoots, and tt and ss limit-cycle over 8 units with the lock flag low.
     - high
     - The first count that is no longer saturated in the slew's direction takes back the step taken blind, and the next count, sampled on the code taken back, is passed over. The slew step was 2 units (2.8 ps at ss), and is now 4 units (5.5 ps at ss), which keeps S x unit under twice the linear range at every corner, as the take-back allows (row M11). A slew field of 0 steps one unit.
     - Controller testbench (slew with take-back, slew past the linear range, slew field 0, and starts 3 and 5 units either side of the period code on each corner's fit). Model bench relock and rate sweep at every corner, and the closed loop on transistors at tt, ss and ff.
   * - L2
     - The bandwidth estimate, gain times update rate over 2 pi, ignored the register's update of delay. The exact closed loop gave about 50, 79 and 20 MHz at tt, ss and ff with shift 4, against 30 MHz.
     - high
     - The shift is chosen from the exact closed loop L(z) = g z^-2 / (1 - z^-1). GAIN resets to shift 5 (0x45 since the slew step became 4 units), which with the measured detector and line gives 6 to 11 MHz.
     - Model bench at every corner: loop_bw_mhz from the closed loop with the register's delay, loop_gain and counts_per_unit, and the fault that quadruples the fine load.
   * - L3
     - The lock flag stayed high through a slew limit cycle, because loss of lock needs 8 saturated counts in a row and a cycle gives 3 or 4.
     - high
     - The lock flag falls on any slew, and on a count outside the lock window in 3 of the last 8 updates. Two outliers are tolerated because one fine unit can move the count by up to 5 counts, close to the window.
     - Controller testbench: lock falls on the first slew, loss of lock after 8 saturated counts, 2 outliers in 8 keep lock and 3 drop it, and a gain raised to shift 1 on each corner's fit makes the loop cycle and drop lock. With shift 2 on the tt fit the loop only dithers and keeps lock, a listed miss.
   * - L4
     - The static error was the mean of a limit cycle (0.12 ps at tt with the lock flag low), and the uncalibrated window still held the acquisition.
     - high
     - The loop bench prints a static error and a jitter only from a window in which the lock flag is high at every update and the fine code moves by at most 2 units, for the uncalibrated window as well. Otherwise the figure is left out, so its row fails, and the peak-to-peak tap error is printed beside it.
     - Loop bench at every corner (settled, settled_uncal, tap_error_pp_ps), and the short tests of the window and lock decision.
   * - L5
     - delay(0,0) at ss was 242.7 ps, 7 ps under the period, and a line just past one period locked silently at two periods.
     - high
     - Keepers of 1 fin bring delay(0,0) at ss to 226 ps under a running 4.0 GHz clock, and to 200 ps at the slow-cold crossing. The search probes the direction of the count at coarse 0 when it reads input leading but unsaturated, and reports a search failure when the count falls.
     - Line bench range_low at every corner under a running clock, the slow-cold crossing, and controller testbench cases with delay(0,0) of 250.2 to 252.2 ps. On the ss fit and for a saturated count at coarse 0 these cases are listed misses, because the detector's path offset or a saturated count hides the direction.
   * - L6
     - No mux device carried mismatch, and calibration cannot see the difference between the two paths of the detector-B mux.
     - high
     - Every device of the detector (arbiters, muxes, flops and sampling clock) now carries delvtrand from the named seed 4217. The two mux paths then differ by 1.6 to 1.7 ps at tt and ff, which calibration does not see and which shows in the static error. Since then every transistor carries mismatch from a named seed (row M6), and the mux runs calibration and tracking through one shared stage (row M1).
     - Arbiter bench path_offset_ps and cal_blind_offset_ps at every corner, and the closed-loop static error.
   * - L7
     - The code lines came from ideal sources straight onto the switch gates.
     - high
     - dll_code_drv, two sized inverters on each of the 37 code lines with wire loads, sits between the controller and the line in the line bench and in dll_top, so the loop deck has it too.
     - Line and loop benches through the drivers.
   * - L8
     - A released bank plate floats and clamps below ground on its rail's next fall, so a coarse handover hits the edges in flight.
     - high
     - The line bench measures the hit, handover_jump_ps, under a running clock at every corner, against a project limit of 2.5 ps (the deterministic-jitter budget's 1.0 ps for code changes on edges in flight and its unallocated 1.5 ps). It was 0.9 ps at tt, 5.7 ps at ss and 6.1 ps at ff at the carry of the search code, and at the heaviest carries (row M4) it is 61.4, 87.6 and 28.4 ps in the sign-off run of commit acbcdb9. The hit comes from loads engaged or released while their own rail is high, which kicks the rail or leaves a plate to clamp on the next fall. Aligned code lines, slower switch gates and switch gates retimed to their own rail were tried, and none lowered the hit (see the failure note on the handover hit).
     - Line bench at every corner. Open in the pending list.
   * - L9
     - The controller's testbench model used a hand-set line, reset its error count between runs of one case, and asserted nothing on code range or steps.
     - high
     - Real-number models of the line and detector load each corner's fit, measured by the model bench and kept as generated files in tests/cases/. The error count is reset once per case, and every update is checked for range, single steps and the direction of the delay.
     - Controller testbench on the tt, ss and ff fits.
   * - L10
     - The arbiter bench sampled at fixed codes and only logged the smp_en separation.
     - medium
     - The arbiter bench finds each corner's lock code and runs there and at both ends of the search range, and prints smp_en_separation_ps against a project limit of 10 ps.
     - Arbiter bench at every corner.
   * - L11
     - Tests that could not fail, measurements without a known-answer test, and a review table that called rows covered against the run.
     - medium
     - Fine unit, coarse step, detector gain, zero lead, lock decision, settling and the model's agreement are functions with known-answer tests, in both orders where a worst is picked. .ci/run checks every tool it calls, and the controller's guide names the run behind each figure.
     - pytest in make check, and this table read against the last sign-off run.
   * - L12
     - One fine unit moved the count by 4.7, 6.3 and 2.8 at tt, ss and ff, so at ss one step took the count from mid-range to saturation.
     - high
     - The mux output stage drives the arbiters with slower edges (4P/8N fins), which spreads the same threshold mismatch over more time. One fine unit now moves the count by 2.1 to 3.6 at every corner.
     - Model bench counts_per_unit at every corner, against a project limit of 5.
   * - M1
     - Calibration tied mux B to tap0 through its in1 stage, while tracking took tap4 through its in0 stage. Each stage had its own input inverter and pass gate, so their mismatch went straight into the static error (-1.57, +0.01 and -1.71 ps at tt, ss and ff for the fixed seed). A second calibration state on tap4 only shrinks it by about 1.4.
     - high
     - The select sits ahead of one shared input stage in each mux: a matched pair of SLVT pass gates from the two taps into one inverter, which carries the late-fall shaping, then the output driver. The input that is not selected drives a spare copy of the stage, so every tap carries one open pass gate into a stage in both modes. Calibration and tracking then differ only by the pass gate that is open. Mux A has the same structure.
     - Arbiter bench cal_blind_offset_ps at every corner, over the eight named seeds, against a project limit of 0.5 ps. The closed loop's static error at every corner.
   * - M2
     - The calibration count was measured at the 4.0 GHz lock code alone, while calibration runs at each rate's own lock code. At ss it read 12, 13 at the slow-cold crossing, and 15 at coarse 31, so the 2.5 GHz calibration had never run on transistors.
     - high
     - The arbiter bench measures the calibration count at the lock codes of 2.5, 3.2 and 4.0 GHz, each at its own period, and prints the count farthest from 8 as zero_count. The model bench measures the same three counts and the detector model takes its count from the rate, interpolated in period. Because the count then showed the fixed seed failing its calibration at ff and 2.5 GHz (2 against 3 to 13), each arbiter now carries a designed offset from a load on one latch output, stepped as a ladder of 16 around zero, so that the count covers the skew between the two muxes (see the failure note on the zero-count ladder).
     - Arbiter bench zero_count and each rate's count at every corner, the model bench's cold starts at every rate on its own counts, and the planted fault on the ladder's unit.
   * - M3
     - The controller handed over with a constant STEP of 20 units, while the coarse step was 17.0 to 20.2 units over corners and the binary carries differed more (at tt bit 2 was 9% short, so the 3 to 4 carry was 11.4 units). That handover moved the line about 7 ps the wrong way.
     - high
     - Coarse bits 0 to 3 carry 0.5 to 0.64 fF of plate a switch fin (fins 1, 2, 4 and 6), so their steps grow alike as the edges slow along the codes, and bit 4 takes 5 fins to hold the junction at code 0. Each plate is trimmed on the measured carries. The slew step of 4 units (row M11) keeps the ff relock inside its limit on this bank.
     - Line bench carry_spread_units at every corner, against a project limit of 2 units. The controller measures STEP after the search where the lock lies in two codes, and keeps its reset value of 21 units otherwise. The controller testbench's step-measurement cases, and the handover check of the line models in the logic and model benches (model.code_errors, a row with a maximum of 0).
   * - M4
     - The handover hit was taken at one light carry a corner (at tt 6 to 7, bit 0 alone), judged on tap0 to tap3, with no phase output saved, while tap4 was hit by 24.5 ps at ff.
     - high
     - The line bench takes the carries 7 to 8 and 15 to 16, up and down, at four clock phases in one running-clock transient, and judges ph0 to ph270 and tap4 from saved outputs.
     - Line bench handover_jump_ps at every corner. The hit itself is still over its project limit and open in the pending list.
   * - M5
     - The jitter window held one fine value at tt and ff, and the code moved just after it. The whole DLL sat on an ideal supply, so kick-back through the supply could not appear.
     - medium
     - The loop bench runs the transistors once a corner. The run carries on past the 8 updates compared after the phase step until the model's response to that step has stopped moving, then holds a window of whole dither periods. The DLL sits on a supply network (package inductance, grid resistance, on-die decoupling with its series resistance) shared by the line, code drivers, detector and divider.
     - Loop bench at every corner (dj_pp_ps, settled, window_updates, supply_pp_mv), and the short tests of the steady dither and the window.
   * - M6
     - Only the detector carried mismatch from a named seed. The line, lead cell, phase buffers, input buffer, code drivers and dummy muxes drew agauss behind a switch that was 0 in every deck, and the divider had no hook.
     - high
     - The generator gives every transistor under dll_top a delvtrand from a named seed, with sigma 20 mV over the square root of its fins, read from each cell's netlist. Each leaf cell takes one parameter a transistor, and the levels above pass them down by instance path. agauss is gone. The benches carry the instance anchor (seed 4217), and the arbiter bench's own tap paths take the values of the top-level instances that they stand for.
     - Short tests of the generator, and the line, arbiter, model and loop benches on the instance anchor at every corner.
   * - M7
     - The model's agreement compared areas of a 1 to 3 unit step above each response's final value, so a model with half the loop gain scored 12.5% at ff.
     - high
     - model_error_pct compares the integrator state, fine plus the accumulator's fraction, over the first 8 updates after a phase step of about half the detector's linear range, with the transistors' states read from the co-simulation's own log. The figure is the summed difference in percent of the shorter of the two travels from the preset.
     - A short test in Icarus scores the model at shift 4 and 6 against shift 5 on every corner's recorded fit (63 to 133%, against more than 40%), and model_agreement at every corner. It was met from the sign-off run of commit c3a7c19 until the delay cell grew to five times the first cut; with the wide line it misses at ff by one count boundary (20.97%), which is open in the pending list (failure note on the model agreement with the wide line cells).
   * - M8
     - The model's range and step checks fired but gated nothing, and the detector model checked nothing.
     - high
     - code_errors is a project row with a maximum of 0. The line model takes the controller's STEP and counts a handover that moves the line against the commanded move, or more than 2 fine units of the code landed on away from it, and the detector model counts a count outside 0 to 16, a threshold outside a quarter period at 4.0 GHz and a calibration count outside 0 to 16. A deliberate fit whose coarse 15 to 16 step shortens the line by 52 ps gives code_errors of 3.
     - Model bench code_errors at every corner, and the short test on the deliberate bad fit.
   * - M9
     - Seven failing controller cases were listed as misses outside the pending list, and delay(0,0) of 250 to 252 ps gave no search failure.
     - high
     - Every listed miss stands in the pending list under its own key. Two counts in a row below ZERO at coarse 0 and fine 0 end the search or tracking with a range failure in STATUS[4], with the line gated. A line past one period by more than the highest threshold reads 0 at coarse 0, as a line below the tap-leading band does, and no controller that reads only the count can refuse it, so that case is a listed miss.
     - Controller testbench cases at 250.0, 251.0 and 252.0 ps on every corner's recorded fit and on a second threshold instance, and the model bench's range_failures_reported at every corner.
   * - M10
     - The sticky loss-of-lock flag was set after a clean lock in 15 of 48 cold starts, because the slews of the search and of wake counted as saturated updates.
     - medium
     - Loss of lock is armed at the first lock of a start or a wake. Clearing it at the next lock was wrong, because it hid every loss that the loop recovered from, and row N2 replaces that part: only a STATUS read (the read strobe reg_re), a STATUS write or a new start clears it.
     - Controller testbench loss-of-lock cases, and the clean cold-start and relock checks of every case.
   * - M11
     - The relock drift was measured once, at the 4.0 GHz lock code in one direction, and scaled to 2.5 GHz. ff relocked in 116.8 ns of 120, and 128 ns at the physical drift.
     - high
     - The model bench holds the 2.5 GHz lock code under the 2.5 GHz clock at 40 C either side of the corner where that stays in range, and relocks from each signed drift (tt both ways, ss cooling, ff warming). The blanking after a wake is 2 updates, tracking runs at four times the gain until the first lock after a wake, and the slew step of 4 units doubles after four slews in a row, with the take-back undoing the step actually taken.
     - Model bench relock_ns at every corner against the specification's 120 ns and the project row relock_margin at 90 ns, and the controller testbench's standby cases.
   * - M12
     - The controller testbench's corner cases ran on fits from a development run.
     - medium
     - tests/cases/fit_*.txt are the recorded fits of a named sign-off run, written by `python3 -m pitch_skew.model cases` with the run in their header. The model bench runs the range-failure and relock cases on its own fit at every corner.
     - The controller testbench on the recorded fits, and the model bench at every corner.
   * - N1
     - A rate change between bursts relocked at two periods with the lock flag high. Locked at 2.5 GHz, put to sleep and woken at 4.0 GHz, the held 400 ps read tap leading, because the detector wraps at half a period, and the loop slewed up to about 500 ps and locked there. At ff it sat at coarse 31 and full fine, unlocked, with no flag.
     - high
     - Until its first lock a wake counts the fine units that tracking commands, a coarse step counting as STEP units. Past 64 units (the largest 40 C drift of the recorded fits is 37.5 units, and a wrong relock moves the line at least 77 units), after 48 updates without a lock, or with fine saturated at coarse 31, the controller runs the search and calibration again. The controller's guide says that a rate change needs a start.
     - Controller testbench: lock at 2.5 GHz and wake at 3.2, 3.8 and 4.0 GHz, and the reverse, on every corner's recorded fit (18 cases). Every wake ends locked at one period. Four cases stay listed misses, because the wake's slew crosses a carry of the fit more than 2 units off STEP before the search starts again.
   * - N2
     - The sticky loss-of-lock flag missed almost every loss that the loop recovered from. A slew dropped the lock flag without setting it, and every new lock cleared it, so a STATUS read after a 6 or 15 ps phase step showed a clean lock.
     - high
     - Once armed, every fall of the lock flag in tracking sets loss of lock. Only a STATUS read with reg_re high, a STATUS write or a start clears it. This replaces the clearing at the next lock of row M10.
     - Controller testbench: phase steps of plus and minus 3 to 40 ps after lock on every recorded fit (30 cases). The first STATUS read after the relock shows loss of lock, and the second shows it clear. At ss the 3 ps steps stay inside the lock window and keep the lock.
   * - N3
     - The wake gear at four times the gain made a GAIN shift of 2 or less unstable, and it ended only at a lock. At shift 0 a wake after the tt drift cycled fine over 10 units and never locked.
     - high
     - The wake's shift is the GAIN shift less 2, never below 2 and never above the GAIN shift. The gear ends at the first lock or after 16 updates.
     - Controller testbench: wakes after each recorded fit's measured drift at GAIN shifts 1 to 4 (16 cases), each relocked within 120 ns.
   * - N4
     - The first-lock flag threw away a finished search and calibration. With bursts of 520 ns and gaps of 100 ns at 2.5 GHz, sleep came before the lock hold ended, and every wake started from coarse 0, so the link never locked.
     - high
     - The codes are worth keeping once calibration is done (or the search, for a start without calibration, or a track-only start in tracking). A sleep during calibration keeps the search result, and the wake calibrates again at it.
     - Controller testbench: bursts of 520 ns with gaps of 100 ns at 2.5 GHz on every recorded fit, locked in the second burst.
   * - N5
     - The search's probe at coarse 0 refused a line just under one period. At 4.0 GHz, delay(0,0) of 248.5 to 249.8 ps reported a range failure while the lock lay a few fine units up.
     - low
     - A falling count at the probe ends the search at coarse 0 and fine 0, and calibration and the tracking range check decide. An unchanged count still reports a range failure.
     - Controller testbench: delay(0,0) of 248.5, 249.0, 249.5 and 249.8 ps on every recorded fit (12 cases) lock at one period, and the 251 and 252 ps cases still report a range failure.
   * - N6
     - A coarse handover hit a lane phase by up to 36 ps and tap4 by up to 100 ps, because the binary bank breaks before it makes for one gate edge and plates engaged on a high rail kick it.
     - high
     - Each segment's codes should change only in its rail's settled-low window. Not built. With the delay cell at five times the first cut, the 15 to 16 handover loses an edge in flight at tt and ss, which the line bench counts as a hit of one period.
     - Line bench handover_jump_ps at every corner, still open in the pending list with its three recorded attempts.
   * - N7
     - The phase spacing missed at every corner (8.21, 10.29 and 6.87 ps at tt, ss and ff against 5 ps). The phase buffer's 4-fin input drove 44 fins and took 1.0 to 1.9 ps of the sigma, and the delay cells as much again.
     - high
     - The delay cell, its banks, switches, keepers and code drivers are scaled by 5, with the cell's own RC kept. The phase buffer tapers from a 16-fin input in four stages of fan-out at most 4 from the true rail of its tap. Three stages from the complement rail were tried first, and they carried tap0's skew from the input buffer into every spacing (see the failure note on complement-rail buffers).
     - Spacing bench phase_spacing at every corner, with range_low, range_high, coarse_overlap and analog_power on the same circuits. In the spacing bench runs ln_spacing4_tt, _ss and _ff (schematic) the worst pair reads 2.96, 3.52 and 2.94 ps, with range_low 103.5, 149.1 and 72.5 ps and range_high 724.2, 1149 and 449.3 ps in the line bench runs ln_line2_tt, _ss and _ff. The carry spread of the wider cell misses its project limit (failure note on the coarse carries of the wide cell).
   * - N8
     - The divide-by-8 stopped at 4.0 GHz at ss, -40 C and 0.665 V with the anchor instance, because its TSPC keepers of 1 fin at 80 nm fought a 1-fin stage. The kit has one gate length, 20 nm.
     - high
     - The divider is four static C2MOS master-slave flops with 2-fin stacks, local clock inverters and a clock buffer of fan-out at most 4. Every device is drawn at 20 nm, and the sampling clock's delay chain is built from stacks of two 20 nm devices.
     - Divider bench divider_count at every corner at -40 and 125 C, over the 8 named seeds at 4.4 GHz from the input buffer (the old divider gives 10 wrong periods at ss and -40 C), and the arbiter bench at the slow-cold crossing.
   * - N9
     - The arbiters' offset ladder steps a latch load by 35 aF, so a drawn bank would reorder it, and at ss its thresholds leave a band of about 2.5 ps around the zero point with no detector gain.
     - medium
     - A calibrated trim of one mux path or 32 arbiters, after the specification stands. Not built. The band is measured.
     - Arbiter bench dead_band_ps at every corner. It reads 1.01, 2.01 and 1.02 ps at tt, ss and ff, and 2.00 ps at the slow-cold crossing (runs dv_arb_tt, dv_arb_ss, dv_arb_ff and dv_arb_ss_cold, schematic). With the ladder's outer steps of 0.14 fF it reads 2.00 ps at every corner (sign-off run of commit b3b8310).
   * - N10
     - The sign-off run took 84 minutes and 439 CPU-minutes on 8 cores, against an aim of 30 and a landing limit of 120, with the flow, budget and supply benches still to come.
     - high
     - The loop bench runs one closed-loop deck a corner, the mux fault is aimed at the arbiter bench, ``make check`` leaves the controller's benches to the sign-off, and the locked rows start the longest runs first.
     - The clean-clone sign-off run of each landing, its wall time and each bench's CPU in the notes. One loop deck costs 4 to 7 CPU-minutes a corner more than the two decks it replaced, because the run must reach the model's steady dither, and the plate snapshot of the spacing seeds did not survive the ramped supplies of the wider line, so it was taken out again (failure note on the run cost). The sign-off run of commit 28e6960 took 70.8 minutes on 8 cores and 436 CPU-minutes, and that of commit 11415f2, with the loop's window 2 updates after the model's settling, 65.1 minutes and 403 CPU-minutes, which is open in the pending list.
   * - C1
     - About 8% of ff instances calibrate outside 3 to 13 at 2.5 GHz and never lock.
     - high
     - Outer ladder steps of 0.14 fF.
     - Arbiter bench zero_point_spread at every corner.
   * - C2
     - An instance calibrating in the ladder's outer part rests on a step several ps wide, up to 15.8% of ss instances beyond 3 ps.
     - high
     - Not yet mended (pending list).
     - Arbiter bench zero_point_rest at every corner.
