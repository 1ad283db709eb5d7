# DLL controller

The controller `dll_ctrl` closes the delay loop in logic. It runs on ck_div, one eighth of the input clock (312.5 to 500 MHz), and every rising edge of ck_div is one update. Each edge registers `pd[15:0]` (a one means that tap4 won, so the line is too short), and the next update counts the ones in the registered value and compares that count with the zero point `ZERO`. A positive difference raises the fine code, which adds delay. The source is synthesisable SystemVerilog in three files: the package `dll_ctrl_pkg`, the tracking step `dll_ctrl_track` and the top level `dll_ctrl`.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck_div | in | controller clock from dll_div8 |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser |
| sleep | in | standby request, asynchronous |
| pd[15:0] | in | sampled arbiter decisions, registered on ck_div |
| coarse[4:0] | out | coarse code, 0 is the shortest delay |
| fine[31:0] | out | fine thermometer code, more ones is more delay |
| line_en | out | 0 gates the line |
| cal | out | 1 ties both detector inputs to tap0 |
| locked | out | lock flag, cleared at once by sleep |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register port, sampled on the rising edge of ck_div |
| reg_re | in | read strobe, sampled with reg_addr on the rising edge of ck_div |
| reg_rdata[7:0] | out | read data, valid one ck_div cycle after reg_addr |

Every output comes from a flop with an asynchronous reset, except `locked`, which is also gated by the sleep catch flop. All outputs are known as soon as reset is asserted. The read data follows reg_addr whether or not reg_re is high. The strobe only marks a read that has side effects, which at present is a read of STATUS. Tie reg_re low if the register master never clears flags by reading.

## Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] calibrate, [2] track only, [3] manual | 0x00 |
| 0x1 | STATUS | [0] locked, [1] loss of lock, [2] calibration done, [3] calibration failed, [4] range failed, [7:5] state | 0x00 |
| 0x2 | COARSE | [4:0] coarse code | 0x00 |
| 0x3 | FINE | [5:0] fine units, 0 to 32 | 0x00 |
| 0x4 | ZERO | [7:0] zero point in counts, 4 fractional bits | 0x80 (8.0) |
| 0x5 | GAIN | [2:0] shift, [7:4] slew step in fine units (0 counts as 1) | 0x44 (shift 4, slew 4) |
| 0x6 | LOCKWIN | [3:0] updates to hold, less one, [7:4] window in counts | 0x3F (16 updates, 3 counts) |
| 0x7 | STEP | [5:0] coarse step in fine units, measured by the search | 0x15 (21) |

A write to CTRL with enable set starts the sequence from the beginning, and a write with enable clear stops the loop and gates the line. STATUS is read-only. A write to it and a read of it with reg_re high clear the loss-of-lock flag, and a new lock never does. Range failed is set when the search finds no code that holds one period, and when tracking at coarse 0 and fine 0 asks for a shorter line (see Range failure). COARSE and FINE hold the live codes and accept writes only while the controller is idle or in manual mode. A FINE write above 32 is stored as 32. ZERO, GAIN, LOCKWIN and STEP can be written at any time, and the search overwrites STEP when it measures the coarse step. The state field reads 0 idle, 1 fill, 2 calibrate, 3 search (the step measurement included), 4 track, 5 standby, 6 blank and 7 manual.

The GAIN shift of 4 keeps the loop bandwidth under the specification's 30 MHz at every corner (see Loop gain below). The slew step of 4 units keeps one step under twice the detector's linear range at every corner, which the take-back of the blind step needs (3.6, 5.7 and 2.0 ps at tt, ss and ff against 5.0, 9.0 and 4.0 ps on the recorded fits of the clean-clone sign-off run of commit 264969c). After four slews in a row the step doubles, and 8 units (7.2, 11.5 and 4.1 ps) still lies under twice the linear range. The STEP reset value of 21 is the mean carry that the line bench of that run measured, 20.9, 20.6 and 21.3 fine units at tt, ss and ff, each carry in the fine unit of its own code. Every carry of that run lies within 18.8 to 22.7 units.

## Operation

After reset the controller is idle, with the line gated, coarse 0 and fine 0. You start it by writing CTRL:

| CTRL | Start |
|---|---|
| 0x03 | cold start: fill, coarse search, calibration at the code found, tracking |
| 0x01 | fill, coarse search, tracking on the stored ZERO |
| 0x05 | track-only start from the written COARSE, FINE and ZERO |
| 0x09 | manual codes from COARSE and FINE, no loop |

The fill enables the line and waits 4 updates. A cold start or search start first sets coarse 0 and fine 0.

### Coarse search

The coarse search spends 4 updates at every code, two to settle and two samples. ZERO is not known yet, so a sample is tap leading when the count exceeds the mid count (8.0) and input leading when it is below. A code gives a sign only when both samples agree. The search passes over input-leading to tap-leading changes and stops at the first tap-leading to input-leading change, where it keeps the code below. If the last sign at code 31 is tap leading, fine is set to 32 for one more test, and the search ends at code 31 when that test is input leading. Anything else sets range failed and returns to idle.

Because the count comes from the detector register, the two samples at a code are read in its third and fourth updates but were taken in its second and third. The line has settled by then, so the search needs no extra update.

Signs alone cannot tell a line whose delay at coarse 0 lies just past one period from a line whose delay there lies below the tap-leading band. Both read input leading at coarse 0 and change sign twice on the way up, and the first would lock at two periods. The direction of the count tells the two lines apart while the count is not saturated. Just past one period the count falls as the delay grows, while at the lower edge of the band it rises. When the two samples at coarse 0 are not both tap leading and their sum is not 0, the search therefore probes. It sets fine to 16, waits 2 updates, takes two more samples and compares their sum with the sum at fine 0. A larger sum means that the line starts at the lower edge of the band, and the search goes on at coarse 1 with fine 0. A smaller sum means that the line lies near one period at coarse 0, either just under it, with the lock a few fine units up, or just past it. The search cannot tell these two apart, so it ends at coarse 0 and fine 0, and calibration and the tracking range check decide (see Range failure). A line just under one period then locks at one period, and a line past it reports range failed. An equal sum means that the count did not follow the delay, which sets range failed. The probe adds 5 updates to such a search. The probe of 16 units (8 to 23 ps from ff to ss) must stay inside the tap-leading band, so margin_fall_ps must exceed it at every corner and rate.

A line that starts past one period by more than the detector's highest threshold reads a count of 0 at coarse 0, exactly as a line below the band does. No controller that reads only the count can refuse it, because its counts at every code are those of the same line one period shorter, and that line is valid as far as the count can tell. The search then locks at two periods. The line itself must prevent that case, because its delay at coarse 0 must stay below one period less the detector's range and the drift at every corner (design review, row L5).

The mid count of 8 need not lie at one period. When the detector puts it past one period, a line that starts past one period by less than that distance reads tap leading at coarse 0, no probe runs, and the search keeps coarse 0. Tracking then judges the line at coarse 0 and fine 0 (see Range failure).

### Coarse step

The search then measures the coarse step below the code c that it found, when c is at least 1. It tests coarse c - 1 at fine 32 in the same way as a search code. If that test reads input leading, the lock lies in the fine range of both codes. The search bisects fine at c - 1 for the first input-leading code f1, then at c for f0, each in 5 tests of 4 updates, and writes f1 - f0 to STEP. Both crossings sit at the same count, so the detector's offset cancels in the difference. A result outside 12 to 25 units is taken as a misread sample and STEP keeps its value, because the fine range covers at least 1.25 coarse steps and a real carry is at most 25 units. The search ends at coarse c and fine f0, next to the lock.

If coarse c - 1 at fine 32 reads tap leading, no code pair holds the period, STEP keeps its value, and the search ends at coarse c and fine 32. The lock then lies in the upper part of code c, at least 32 units less one carry from fine 0. Because the fine range is only about 1.5 coarse steps, this happens for about half of the lock points. A search at coarse 0 measures nothing.

Every move to another coarse code keeps fine for one update and sets the new fine code in the next, so that coarse and fine never move in opposite directions outside tracking and no search step looks like a handover. The test then counts its 4 updates from the fine step. The measurement takes 46 updates when it runs and 5 when the pair test reads tap leading.

### Calibration

Calibration then runs at the code that the search found. It raises `cal`, waits 4 updates and sums the next 32 counts. ZERO receives the rounded average with 4 fractional bits. An average outside 3 to 13 counts sets calibration failed and returns the controller to idle with ZERO unchanged. Calibration takes 36 updates. It is placed after the search because the skew between the two detector paths depends on the edge rate of the taps, and the edges at coarse 0 are about twice as fast as at the lock code. A zero point taken at coarse 0 leaves up to about 1.6 ps of that skew uncorrected at lock.

### Tracking

Tracking takes the error e = 16 count - ZERO in sixteenths of a count. The increment round(2e / 2^shift), in 1/32 of a fine unit, is added to an accumulator with 5 fractional bits, and the carry steps the fine code. The accumulator starts at one half on every entry to tracking. When the count is 16 (or 0) for a second update in a row, fine steps up (or down) by the slew step instead and the accumulator holds. After four slews in a row the step doubles until the count leaves saturation. A slew field of 0 steps one unit. Past fine 32 the coarse code rises by one and fine falls by STEP, and below fine 0 the reverse applies. At coarse 31 or coarse 0 the fine code saturates instead.

A handover moves the line by the commanded units plus the difference between the line's carry and STEP at that code. The line bench holds every carry within 2 units of the mean coarse step, and the testbenches count a handover that moves the line the wrong way or more than 2 units off as an error. A track-only start needs STEP written with the carry at the start code, as the loop bench does with its own measurement.

### Range failure

A count that asks for a shorter line at coarse 0 and fine 0 cannot be served, and the next sign change lies one period further on. When two counts in a row that were sampled at coarse 0 and fine 0 lie below ZERO, the controller sets range failed, clears `locked`, gates the line and returns to idle. This holds in every tracking update, after the search and after a long drift alike. A line whose count at coarse 0 and fine 0 equals ZERO or lies above it still locks there. A smaller shortfall would otherwise leave the loop tracking at coarse 0 without a lock, because every carry below fine 0 there drops the lock count.

### Lock and loss of lock

Lock is declared when the count stays within the window of ZERO for the hold number of updates in a row. While the controller is locked it keeps a record of the last 8 tracking updates, and `locked` falls when the count lay outside the window in 3 of them. `locked` also falls at once on any slew, on sleep, on a ZERO write and on a new start. A ZERO write during tracking clears `locked` so that lock is qualified again on the new target.

Loss of lock is armed at the first lock of a start or a wake, so the slews of the search, of fine acquisition and of a relock never set it. Once armed, every fall of `locked` in tracking sets the sticky STATUS flag, whatever its cause:

- a slew
- a count outside the window in 3 of the last 8 updates
- 8 saturated counts in a row
- a fine code that saturates at either end of the coarse range
- a range failure

While armed, 8 saturated counts in a row or a saturated fine code at either end of the coarse range set the flag again even when `locked` is already low. Sleep, a ZERO write and a CTRL write drop `locked` without setting the flag. Tracking continues after a loss, and the loop usually locks again. The flag stays set through that new lock, so a STATUS read after the relock shows both `locked` and loss of lock. Only a STATUS write, a STATUS read with reg_re high and a start clear the flag. A read or write clears only the flag value that it saw, so a loss set in the same update stays set, and the next read reports it.

The rule of 3 in 8 comes from two figures. The slew limit cycle of the first transistor loop (sign-off run of commit 1cc29e9, schematic) had a period of 8 updates with 3 or 4 saturated counts in each, so 3 of 8 drops the flag on such a cycle even without the slew rule. One fine unit may move the count by up to 5 counts, the project's limit on counts per unit, which is close to the width of the default window. The dither of the last unit and a coarse handover can then each put a single count outside the window, and two such counts in 8 updates keep the flag.

Note that the window rule sees only the count. A dither or cycle whose counts stay inside the window keeps the flag high. On the tt fit at shift 0, after a 2 ps phase step, the loop cycles over fine 18 to 22 (phase error -2.89 to 0.66 ps) with counts of 6 to 10, which never leave the 3-count window around a ZERO of 8, and `locked` stays high. The testbench cases expect a cycle and a falling flag there, so they are listed misses.

### Loop gain

With the register's update of delay, the small-signal loop is fine[k] = fine[k-1] - g err[k-2], so L(z) = g z^-2 / (1 - z^-1). The gain per update is g = Kpd x Kfine x 2^-shift, where Kpd is the detector gain at the zero point in counts per ps and Kfine the fine unit in ps. The table gives the -3 dB bandwidth of L/(1+L) at 500 MHz updates (4.0 GHz input). `pitch_skew.model` gives the same figures from the fits in tests/cases.

| Corner | Kpd | Kfine | Counts per unit | g at shift 4 | Bandwidth at shift 4 |
|---|---|---|---|---|---|
| tt | 1.5 counts/ps | 0.774 ps | 1.16 | 0.073 | 6.53 MHz |
| ss | 0.5 counts/ps | 1.303 ps | 0.65 | 0.041 | 3.46 MHz |
| ff | 2.0 counts/ps | 0.595 ps | 1.19 | 0.074 | 6.71 MHz |

The figures come from the model bench runs fit_model_tt, _ss and _ff of commit 3e8cb0c, run through `signoff sim` at each corner on the schematic, whose fits are the corners in tests/cases. The detector's offset ladder spreads the sixteen thresholds over about 16 to 36 ps, so that the calibration count covers the skew between the muxes, and one fine unit moves the count by only 0.65 to 1.2. GAIN resets to shift 4. Shift 3 would double the bandwidth, and shift 5 halves the gain to 0.02 to 0.04 a update, which slows the cold lock at ff towards its 1 us limit. Counts 4 to 10, the 3-count window around the fits' ZERO of 7, span 7.0, 10.0 and 4.5 ps at tt, ss and ff, which is 9, 8 and 8 fine units, so the flag can rise while the loop still settles from a step of a few units (see the listed misses of the testbench). A reset window of 2 counts was tried on these fits in development run logic_lw (Icarus, with the model's figures from the same fits). It cleared five of the testbench's settling and loss-of-lock cases, left two track-only starts at tt failing, and lengthened the model's relock at tt from 68.8 to 78.4 ns, so the reset value stays at 3.

A cold start at 2.5 GHz must lock within 1 us, which is 312 updates. The fill takes 4, the search 4 a code (at most 128, plus 4 for the probe and 4 for the full-fine test), the step measurement at most 46, calibration 36, the discarded count 1 and the lock window 16, so fine acquisition has at least 73 updates left. After a measurement it starts within a unit or two of the lock code.

## Detector register

The transistor flops launch pd about 1000 ps (four input cycles at 4 GHz) before the ck_div edge that reads it, and the flow takes 1250 ps of the 2000 ps update as pd's input delay. That leaves about 700 ps, while the count, the tracking step and the coarse handover take about 1.7 ns on LVT cells at the slow corner. The 16 pd bits are therefore registered on ck_div, and every use of the count runs from the registered value: tracking, slew detection, calibration averaging, search signs, lock and loss of lock. The bits are registered rather than the 5-bit count so that the input path holds no logic and keeps its margin if the detector's launch time moves.

The register adds one update of latency to the loop. A code change reaches the count two updates later, so the slew continues for one update after the phase has entered the detector's linear range, and that last step is taken blind. The first count that is no longer saturated in the slew's direction therefore takes the last slew step back, and the accumulator restarts at one half. The count of the next update was sampled on the code that was taken back, so that update holds the codes and the accumulator, as after the search. The loop thus lands on the first code whose count was seen unsaturated. This needs one slew step to stay shorter than the linear range, or a step could carry the phase across it. The step of 4 units is at most 5.7 ps (ss) and under the linear range at every corner on the recorded fits. The doubled step can cross the range, but it is under twice the range, so its take-back lands within one range past the far edge, and the next slew of 4 units comes back into it. The integrator loop at a gain of 0.5 or less, which covers the faster gear after a wake, stays damped with the extra update.

When tracking starts after the search or after calibration, the registered count was sampled before the last code step or while `cal` was still high. The first tracking update therefore only refills the register and holds the codes, the accumulator and the lock count. A track-only start and the wake from standby need no such update, because the codes and `cal` are unchanged through the fill and the blanking.

## Standby

Sleep sets a catch flop asynchronously and `locked` falls at once. The catch flop passes through a two-flop synchroniser, and the update that sees it gates the line and holds every code. Every register keeps its value in standby, so a short first ck_div cycle after the clock restarts changes nothing. After sleep falls, the catch flop clears in the next update and the synchroniser releases two updates later.

What follows the release depends on how far the start had got when sleep came:

| Progress at sleep | After the release |
|---|---|
| calibration done, or the search done for a start without calibration (0x01), or a track-only start in tracking | blank 2 updates with the codes held, then track as a wake |
| search done, calibration not done | calibrate again at the held codes, then track with the wake's checks of Rate changes below |
| search not done | start again as CTRL asks, from the fill and the search |

Because this progress is kept, bursts shorter than a cold start still lock. On the fits in tests/cases, bursts of 520 ns with gaps of 100 ns at 2.5 GHz lock in the second burst at every corner, although a cold start at ff takes about 660 ns. Reset and every CTRL write discard the kept codes. A start written to CTRL while sleep is asserted waits in standby with the line gated and begins after the release.

The first tracking update after the blanking uses a sample taken 1.5 updates after the line was enabled (4.8 ns at 2.5 GHz), several line delays. A wake tracks with a 4-update lock window and in a faster gear, at the GAIN shift less 2, four times the steady gain, so that the fine code covers the drift in a few updates. The gear never takes the shift below 2 and never above the GAIN shift itself, so GAIN shifts of 4, 3, 2 and 1 wake at shifts 2, 2, 2 and 1. At shift 2 the gain per update is about 0.4 at every corner, still well damped with the detector register's extra update, while shift 0 gives about 1.6 and the loop cycles. The gear ends at the first lock, or after 16 updates without one, and the steady shift returns.

Relock must fit 90 ns at 2.5 GHz, the specification's 120 ns with 25% margin, which is 28 updates. The release takes up to 4 updates to reach the sequencer, the blanking 2 and the lock window 4, which leaves 18 for the drift.

### Rate changes

A wake assumes the rate of the last burst. You must write a start to CTRL when the input rate changes, because the detector wraps at half a period. A held line that is more than 1.5 periods of the new rate long reads tap leading and would lengthen to two periods, which happens when the rate rises by more than a factor of 1.5 (2.5 to 3.8 or 4.0 GHz, for example).

The controller guards against a missed start. Until its first lock, a wake adds up the fine units that tracking commands, counting a coarse step as STEP units. The controller starts the search again, with calibration when CTRL asks for it, when any of these happens:

| Condition | Value | Reason |
|---|---|---|
| distance moved from the held codes | 64 fine units | the largest 40 C drift of the fits is 37.5 units (ff at its 2.5 GHz lock code), and a wrong relock moves the line at least 100 ps, about 77 units at ss |
| updates without a lock | 48 | a normal relock takes at most 23 updates on the fits |
| fine saturated at coarse 31 | | the line ran out of range |

A search that follows a wake clears calibration done, and a track-only CTRL still runs the search. Such a wake then ends as a cold start does, locked at one period or with calibration or range failed, and it takes as long as a cold start. A wake that stops short of the travel bound is not searched again, and on the ss fit a wake from 2.5 to 4.0 GHz locks at two periods with `locked` high, so the guard does not replace the start. A rate change that the held codes can serve at one period, for example from 2.5 to 3.2 GHz, still moves the line more than 64 units and so also searches again.

### Sleep timing

ck_div must run for 4 cycles after sleep rises, so that the synchronised sleep reaches the sequencer before the clock stops. The datasheet states this as an interface requirement. Because the catch flop keeps a sleep pulse while the clock is stopped, standby is still taken, late, when the clock restarts after a shorter gap, and `locked` stays low in between.

## Verification

The logic has two Icarus testbenches in tb/, and each has a make target and a sign-off command bench.

| Make target | Testbench | Sign-off bench | Figures on stdout |
|---|---|---|---|
| logic-tb | dll_ctrl_tb | python3 benches/logic.py | `failures = N` (failed cases that are not listed misses), `listed_misses = N`, `cases = N` |
| logic-reset | dll_ctrl_reset_tb | python3 benches/reset.py | `unknown_outputs = N` |

The command benches build through the make targets logic-tb-build and logic-reset-build into build/ctrl/, run the testbench from the project root and write its log to $SIGNOFF_DIR when that is set. Each compile writes a private file and renames it, so several sign-off runs can build at once. A bench exits non-zero when make or vvp fails, when the log lacks its closing line, or when a line or a count does not parse. Progress and the testbench log go to stderr. `make logic-tb` runs benches/logic.py, so it keeps the log as a file only when you set SIGNOFF_DIR (for example `SIGNOFF_DIR=build/ctrl make logic-tb`).

The reset testbench asserts rst_n with every other input and ck_div unknown, runs the clock in reset, releases it with known inputs, and asserts reset again while tracking with the inputs unknown. It samples all 48 output bits 12 times and ends with `reset unknown outputs: N`, the number of output bits that were ever unknown. It reads 0.

### Models

The main testbench closes the loop around one of two models. The corner cases use the real-number models of the line and detector in model/ (dll_line_model and dll_detector_model), loaded with one corner's fit from tests/cases/fit_tt.txt, fit_ss.txt or fit_ff.txt. A fit file with an unknown, repeated or missing key, a wrong number of values, a word that is not a number or another corner's name fails the case.

The fits are measured. `python3 -m pitch_skew.model cases` generated them from the fit.txt files of the loop bench's development runs at tt, ss and ff on the working tree after commit 22045d5, which holds the circuits of commit 4ca62ff (schematic), and each file names its run in its header. A fit holds the lock code at 4.0 GHz and the line's delay there, five binary coarse weights, the fine unit, the delay range, the drift over 40 C, 16 detector thresholds measured on a 1 ps grid of tap4 leads, and the calibration count. The testbench requires the drift but does not apply it, and the relock after the measured drift is a figure of the model bench (see Model bench).

The target of a case is the phase error (line delay less one period) at which the count equals ZERO. On a fit the phase error of a count is taken in the middle of its step, and a fractional ZERO is interpolated between the steps either side, so calibrated cases aim where calibration puts them. Every hold in lock also checks that its mean phase error lies within one fine unit of the target. The linear range is the span of the thresholds, over which the count is neither 0 nor 16.

| Fit | Lock code at 4.0 GHz | Linear range | Calibration count | Target at ZERO 8.0 | Target at the calibrated ZERO |
|---|---|---|---|---|---|
| tt | coarse 6, fine 5 | 5.0 ps | 10 | 2.53 ps | 1.53 ps |
| ss | coarse 0, fine 19 | 10.5 ps | 12 | 2.53 ps | 0.03 ps |
| ff | coarse 14, fine 20 | 4.0 ps | 9 | 1.52 ps | 1.52 ps |

At tt and ff the calibrated target lies about 1.5 ps past one period, close to the 1.6 to 1.7 ps by which the detector's two mux paths differ there. Calibration does not see that difference (design review, row L6).

The other cases need a line set by hand and use tb/dll_loop_model.sv: delay from coarse and fine code, 16 Gaussian thresholds from a fixed seed, and a level-sensitive count that wraps at one and at half a period. It uses a 12 ps coarse step (24 units, against the STEP reset value of 21), a 0.5 ps fine unit, a 1 ps threshold sigma and the threshold instance of seed 1 unless a case sets others. It can force a count, and it can add a skew between the detector paths that scales with the line delay at the current code, as the edge time does. Both models drive pd half an update after each edge, so a code change or a forced count reaches the controller's count two updates later, as on the chip.

Every update is checked, whichever model runs. The fine register must lie within 0 to 32 and match the thermometer code. In tracking, coarse moves by at most one code, the code moves by at most a doubled slew step or one carry (counting a coarse step as STEP units), and the line's delay moves the way the code does. A handover must move the line the commanded way, within 2 fine units of the lower code, counting coarse as the STEP in force. In the search, coarse moves by at most two codes, never in the opposite direction to fine, and the delay moves the way the code does. The hand-set model checks its own handovers in the same way against the STEP register, and flags any unknown or non-thermometer code. The line model flags steps against its own delay. All these errors are counted over a whole case, across every restart in it, and any one fails the case.

### Results

The testbench prints each case and ends with `N passed, N failed`. Cold-start update counts run from the CTRL write, and wake counts from the release of sleep. A case that fails stays in the testbench, and its `FAIL` lines and its `N checks failed` line show in the log. It is a listed miss when tests/cases/logic_misses.txt holds its name, a tab and the reason on one line (`#` starts a comment line). benches/logic.py names a listed miss on stderr as `logic: miss: NAME (listed: REASON)` and counts it in `listed_misses`, not in `failures`. A failed case that is not listed is shown as `logic: miss: NAME (not listed)` and counts in `failures`. A listed case that passes or no longer exists is named in a line that asks for it to be taken off the list. A list line without a tab or a reason, or a name listed twice, stops the bench with an error.

The results below come from the controller testbench (`python3 benches/logic.py`, through `make logic-tb`) on the fits in tests/cases, generated from the sign-off run of commit c3a7c19 (see Models), with the reset values above. The testbench ran 163 cases, and 148 passed. The 15 that failed are listed misses, so the bench printed `failures = 0`, `listed_misses = 15` and `cases = 163`.

| Case | Result |
|---|---|
| reset in tracking clears codes and flags at once | pass |
| register reset values and writes | pass |
| track-only start 3 ps off, locks and holds 64 updates in the window | locked after 28 updates |
| constant error of +3 and -3 counts at shift 4 | fine moves by +3 and -3 units in 16 updates, lock after exactly 16 |
| saturated count slews, takes back its blind step, passes over the next count and integrates | pass |
| slew that lands past the linear range takes back its blind step | pass |
| slew doubles after 4 slews in a row and takes back the doubled step | pass |
| slew field 0 steps one unit | pass |
| tt, ss and ff fits, track-only starts 3 and 5 units either side of the lock code, ZERO 8.0 and a 4-update hold | 11 of 12 lock within 11 to 18 updates and hold with fine within 2 units; miss: ff 5 units off, where fine moves over 3 units while locked |
| phase step of +5 and -5 ps in lock | back within 0.5 ps after 10 and 9 updates |
| coarse handover at both ends of fine, saturation at coarse 31 before and after the first lock | pass, loss of lock only after the lock |
| loss of lock armed at the first lock, set by the first slew, set again by 8 saturated counts, cleared by a STATUS read and a STATUS write, kept by a read in the update that sets it and by the next lock | pass |
| unsaturated counts outside the window, 2 in 8 updates, then 3 | lock kept, then dropped with loss of lock, and qualified again 15 updates later |
| tt, ss and ff fits, lock, then GAIN 0x21 and a 2 ps phase step | miss at every corner: the loop settles at fine 19 to 20, 14 to 15 and 14 to 15 with counts of 7 to 9, so it does not cycle and `locked` stays high |
| tt, ss and ff fits, lock, then GAIN 0x20 and a 2 ps phase step | ss cycles over fine 6 to 22 with `locked` low; miss at tt and ff, whose cycles over fine 17 to 21 and 13 to 16 keep the count inside the window |
| tt fit, lock, then GAIN 0x22 and a 2 ps phase step | miss: the loop settles at fine 19 to 20 with counts of 7 to 9, and `locked` stays high |
| calibration cannot succeed (arbiter offset of +10 and -10 ps, counts 16 and 0) | calibration failed, line gated |
| cold start at 4.0 GHz, lock in codes 8 and 9 | STEP measured as 24 (the line's carry), search and measurement 94 updates, locked after 147 updates (294 ns) |
| cold start at 2.5 GHz, lock in code 21 only | STEP kept at 21, search ends at fine 32, locked after 161 updates (515 ns) |
| cold start at 4.0 GHz with the tap leading at code 0 | search keeps code 0, locked after 82 updates |
| cold start at 4.0 GHz, detector path skew of 1.6 ps at coarse 0 | ZERO 7.0 at the lock code against 10 at coarse 0 |
| tt, ss and ff fits, cold start at 4.0 GHz | STEP 20, 21 and 21 against carries of 21, 22 and 21, locked after 135, 78 and 136 updates (270, 156 and 272 ns) |
| tt, ss and ff fits, cold start at 2.5 GHz | STEP 22, 20 and 21 against carries of 21, 20 and 22, locked after 171, 135 and 206 updates (547, 432 and 659 ns) |
| hand-set lines with carries of 18, 20, 22 and 24 units and 4 start delays each, cold start at 4.0 GHz | 6 of the 16 lock points lie in two codes, each measured STEP is within one unit of the carry, and all 16 lock; miss: a handover with the carry of 24 against STEP 21 moves the line 3 units off |
| hand-set line with a carry of 28 units, lock in two codes | the measurement is refused and STEP keeps 21 |
| cold start at 4.0 GHz, delay(0,0) from 230.2 to 249.2 ps in 1 ps steps | all 20 lock at one period; miss: the same handover error as above |
| tt, ss and ff fits, cold start at 4.0 GHz, delay(0,0) 248.5, 249.0, 249.5 and 249.8 ps | all 12 lock at one period, at coarse 0 and fine 0 to 3 |
| tt, ss and ff fits, cold start at 4.0 GHz, delay(0,0) 250.0, 251.0 and 252.0 ps | 250.0 locks at one period at coarse 0, fine 0, and 251.0 and 252.0 report range failed after calibration, at every corner |
| hand-set line, seeds 1 and 1103, cold start at 4.0 GHz, delay(0,0) 250.0, 251.0 and 252.0 ps | 250.0 locks at one period on both, 251.0 reports range failed on both (the probe sees the count fall), 252.0 reports range failed with seed 1103 |
| hand-set line, seed 1, cold start at 4.0 GHz, delay(0,0) 252.0 ps | miss: coarse 0 reads 0, so the search locks at two periods (coarse 20), which no controller can tell from a valid line (see Coarse search) |
| track-only start at coarse 0, fine 0 with a count of 7, 0 and 8 against ZERO 8.0, and 8 against ZERO 8.5 | 7, 0 and 8 against 8.5 report range failed after 6 updates with the line gated, 8 against 8.0 locks there |
| lock at coarse 0, then 5 ps of drift past the bottom of the range | range failed 6 updates after the drift, line gated |
| cold start at 4.0 GHz, delay(0,0) 124.2 ps (input leading but unsaturated at code 0) | the probe sees the count rise and the loop locks at one period; miss: the same handover error as above |
| cold start at 2.5 GHz, delay(31,32) from 401 to 431 ps in 3 ps steps | all 11 lock |
| search ending in the fine range of code 31 | locked at coarse 31 |
| search beyond the line range | range failed |
| cold start at 2.5 GHz with STEP measured as 24, standby with +15 and -15 ps of drift, clock stopped in standby | relocked 24 and 23 updates after release (76.8 and 73.6 ns), loss of lock 0 |
| clock stopped one cycle after sleep, sleep pulse while stopped | codes kept, locked low, standby taken on restart |
| ZERO write during tracking | lock qualified again 17 updates after the write |
| manual codes | pass |
| first tracking update after the search (count 10) or calibration (count 10) | codes, accumulator and lock count held |
| sleep asserted through reset release, start written while asleep | line gated until release, locked 151 updates after it |
| sleep during the search or the step measurement before the first lock | new search, measurement and calibration, locked 151 updates after release |
| sleep during calibration before the first lock | calibration again at the held codes without a search, locked 57 updates after release |
| sleep during tracking before the first lock, after calibration | relock from the held codes, locked 10 updates after release |
| tt, ss and ff fits, lock at 2.5 GHz, sleep, wake at 3.2, 3.8 and 4.0 GHz | every wake but one locks at one period, and the ss wake to 4.0 GHz locks at two periods; misses at tt for 3.8 and 4.0 GHz and at ss for all three (see below) |
| tt, ss and ff fits, lock at 3.2, 3.8 and 4.0 GHz, sleep, wake at 2.5 GHz | every wake searches again and locks at one period; miss at ff from 3.8 and 4.0 GHz (a handover error, see below) |
| tt, ss and ff fits, lock at 3.2 GHz, phase steps of +-3, 6, 10, 20 and 40 ps | lock falls 4 or 5 updates after the step and returns within 68 updates, the first STATUS read after 32 locked updates shows locked and loss of lock, and the second shows locked alone; at ss the steps of +-3 ps and the step of -6 ps stay inside the 3-count window, so lock is kept |
| tt (both drifts), ss and ff fits, lock at 2.5 GHz, GAIN shift 1, 2, 3 and 4, sleep through the fit's 40 C drift | all 16 relock within 12 to 23 updates (38.4 to 73.6 ns) at one period |
| tt, ss and ff fits, bursts of 520 ns with gaps of 100 ns at 2.5 GHz | locked in the second and third bursts at every corner, ss already in the first |

The tracking cases at shifts 0 to 2 are described under Lock and loss of lock. The loop there is stable or dithers within the window, which the cases do not expect. The hand-set line with seed 1 at 252.0 ps has no threshold more than 2 ps past one period, so its count at coarse 0 is 0, and the case cannot be decided from the count (see Coarse search).

Seven rate-change cases are listed misses: the tt wakes from 2.5 to 3.8 and 4.0 GHz, the ss wakes from 2.5 to 3.2, 3.8 and 4.0 GHz, and the ff wakes from 3.8 and 4.0 to 2.5 GHz. Each wake slews across carries of its fit at which an 8-unit handover lands more than the testbench's limit of 2 units off the STEP in force. At tt and ff the fine range at coarse 16 is short of its neighbours', and at ss the STEP of 18 measured on the 7 to 8 carry is short of the carries above it. Five of them lock at one period after the search. The ss wake to 3.2 GHz locks at one period without a search, and the ss wake to 4.0 GHz locks at two periods.

The same cases were run on the controller of commit 5ac691f, before these changes. The wakes from 2.5 to 3.8 and 4.0 GHz locked at two periods at tt and ss (coarse 21 or 22 at tt, coarse 11 at ss) with `locked` high, and ended at coarse 31, fine 32, unlocked and with no flag at ff. The wake from 3.8 to 2.5 GHz at ss failed a handover check at the 5 to 6 carry. Every phase step that dropped lock read loss of lock 0 after the relock. The wakes at GAIN shifts 1 and 2 at tt and ss did not relock within 37 updates. The bursts never locked at tt and ff. The starts at delay(0,0) of 249.0 to 249.8 ps reported range failed, except at ff 249.0 ps, which reads tap leading at coarse 0 and needs no probe. The other new cases passed there too: the rate changes between 2.5 and 3.2 GHz, the wakes to 2.5 GHz at tt and from 4.0 GHz at ss, the steps of 3 ps at ss, the wakes at shifts 3 and 4 and at ff at shifts 1 and 2, the bursts at ss, and the starts at 248.5 ps. The four tt and ff rate-change misses above failed there as well.

The fault tests/faults/logic_take_back_sign.patch turns the take-back after a slew into a second blind step. With the fault applied to a copy of this tree, benches/logic.py printed `failures = 18`, `listed_misses = 13` and `cases = 163`.

### Model bench

The model bench (`python3 benches/loop.py model`) closes the loop around the controller's RTL and the fitted models of the line and detector. `make model-figures CORNER=tt` (and ss and ff) on the fits in tests/cases, from the sign-off run of commit c3a7c19 (schematic), gave these figures with the controller of this tree, in the run folders build/ct_model_tt, build/ct_model_ss and build/ct_model_ff. The relock drifts are the fits' own, held at the 2.5 GHz lock code 40 C either side of the corner where the temperature range allows.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| cold lock at 2.5 GHz, calibration included | 555.2 ns | 440.0 ns | 667.2 ns | 1 us |
| cold lock at 4.0 GHz, calibration included | 275 ns | 161 ns | 277 ns | |
| longest cold lock from 2.5 to 4.0 GHz in 0.1 GHz steps | 555.2 ns | 440.0 ns | 693.6 ns | 1 us |
| cold starts that fail to lock at one period within 1 us | 0 | 0 | 0 | 0 |
| relock drift at 2.5 GHz | -14.82 and +11.40 ps | -5.20 ps | +17.72 ps | |
| relock from standby after that drift | 62.4 and 62.4 ns | 40.0 ns | 72.0 ns | 90 ns |
| loop bandwidth at shift 4, 4.0 GHz | 9.58 MHz | 8.66 MHz | 8.33 MHz | 30 MHz |
| code errors | 0 | 0 | 0 | 0 |
| starts at delay(0,0) of 251 and 252 ps that report range failed | 2 | 2 | 2 | 2 |

The 90 ns is the specification's 120 ns with the 25% margin of the architecture's relock budget. The controller of commit 5ac691f gave the same figures, except that the two starts past one period now calibrate before the tracking range check reports them.

### Synthesis and flow

`make logic-lint` reads rtl/ with read_slang in Yosys and synthesises `dll_ctrl`. The `sleep` input drives the asynchronous set of the catch flop and must be constrained as an asynchronous input.

The kit's OpenROAD flow (`bash flow/run.sh`, read by `python3 benches/flow.py`) maps the controller on LVT cells, because on RVT cells the tracking step does not fit the 2 ns update at the slow corner. It is timed at the slow and fast corners with a 5% derate.

`make logic-lint` synthesises the present controller to 2179 generic cells with 246 flops, against 2014 cells and 220 flops before the wake's search, the kept search result and the loss-of-lock rule were added.

The flow bench (`signoff sim signoff/dll.toml flow --out build/ct_flow`) gave these figures for the present controller. The worst hold path ends at a flop of the wake's distance (travel_q), which is loaded from another flop.

| Flow result | Value |
|---|---|
| placed cells, without fill and tap cells | 2580 |
| design area | 306 um2 (47% utilisation) |
| worst setup slack (slow corner) | +80.38 ps, at fine[1] |
| worst hold slack (fast corner) | +18.83 ps, at travel_q[3] |
| route violations | 0 |

## Co-simulation in ngspice

`benches/ctrl_cosim.sv` wraps `dll_ctrl` for ngspice's d_cosim with Icarus, and `benches/ctrl_cosim.inc` holds the subcircuit with the d_cosim instance and its bridges. `make ctrl-cosim` (or `make build`) compiles the wrapper to `build/ctrl/ctrl_cosim.vvp`. Run ngspice in a folder that contains `ctrl_cosim.vvp` (a link to the build) and `ctrl_preset.txt`, with the repository on ngspice's sourcepath, and use these lines in a deck that sets `.param vdd`:

```
.include benches/ctrl_cosim.inc
xctrl ck_div rst_n pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 line_en cal locked a0 a1 a2 a3 a4 zcal vdd vss
+ dll_ctrl_cosim
```

The inputs are sensed at vdd/2 against vss. The outputs are driven between vss and vdd with 10 ps edges, and switch 20 ps after the ck_div edge (d_cosim delay). The debug outputs a4 to a0 carry the accumulator in 1/32 of a fine unit, and `zcal` rises in the update that writes the calibrated ZERO.

At the start of the run, and again after every fall of rst_n, the wrapper resets the controller and writes ZERO, COARSE, FINE, GAIN, LOCKWIN and STEP and a track-only start on a private 2 ps clock, and runs all but the last fill update on that clock too. The line is therefore enabled on the preset codes from the first picoseconds of the run and draws its current through the supply's ramp, while the controller waits on the private clock. When rst_n is high, the wrapper hands ck_div to the controller after the next ck_div edge. The edge after that is the last fill update and loads the first sample taken on the settled line into the detector register, and tracking starts on the one after. With `zero_update` 0 the calibrated ZERO is written with the preset. Otherwise ZERO = 8.0 serves tracking updates 1 to N, and the calibrated ZERO is written in update N, serves from update N + 1 and clears `locked`, so one run settles first uncalibrated and then calibrated.

The preset file holds one key and value a line, and `#` starts a comment line. Every key is required.

| Key | Value | Register |
|---|---|---|
| coarse | 0 to 31 | COARSE |
| fine | 0 to 32 | FINE |
| gain | shift, 0 to 7 | GAIN[2:0] |
| slew | slew step in fine units, 0 to 15 | GAIN[7:4] |
| window | lock window in counts, 0 to 15 | LOCKWIN[7:4] |
| hold | lock hold in updates, 1 to 16 | LOCKWIN[3:0] |
| step | coarse step in fine units, 0 to 63 | STEP |
| zero | calibrated zero point in counts, 0 to 15.9375 | ZERO |
| zero_update | tracking update N that writes the calibrated ZERO, 0 to write it with the preset | |

```
# track-only start at 4 GHz
coarse 9
fine 10
gain 5
slew 4
window 6
hold 4
step 20
zero 7.5
zero_update 20
```

To read another file, add `"+preset+NAME"` to `sim_args` in the d_cosim model line. The ngspice parser rejects `=` inside that string, so the plusarg uses `+`. A missing file, an unknown key, a missing key or a value out of range prints a line that starts with `ctrl_cosim: error:` and holds the controller in reset, so the line stays gated. A bench must fail on that line.

The Icarus shim of ngspice 45 passes no change on a port of 32 bits or more, so the wrapper has one input vector (18 bits) and two output vectors (21 and 25 bits) in the order of the instance line above. Icarus keeps the declared port order, so the split is safe with `simulation="ivlng"`. A 122 ns run with 1 ps steps and the detector driven by sources took 12 s of CPU, about 0.1 ms a step, which is small beside the transistor loop.
