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
| reg_rdata[7:0] | out | read data, valid one ck_div cycle after reg_addr |

Every output comes from a flop with an asynchronous reset, except `locked`, which is also gated by the sleep catch flop. All outputs are known as soon as reset is asserted.

## Registers

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] calibrate, [2] track only, [3] manual | 0x00 |
| 0x1 | STATUS | [0] locked, [1] loss of lock, [2] calibration done, [3] calibration failed, [4] search failed, [7:5] state | 0x00 |
| 0x2 | COARSE | [4:0] coarse code | 0x00 |
| 0x3 | FINE | [5:0] fine units, 0 to 32 | 0x00 |
| 0x4 | ZERO | [7:0] zero point in counts, 4 fractional bits | 0x80 (8.0) |
| 0x5 | GAIN | [2:0] shift, [7:4] slew step in fine units (0 counts as 1) | 0x24 |
| 0x6 | LOCKWIN | [3:0] updates to hold, less one, [7:4] window in counts | 0x6F (16 updates, 6 counts) |
| 0x7 | STEP | [5:0] coarse step in fine units | 0x18 (24) |

A write to CTRL with enable set starts the sequence from the beginning, and a write with enable clear stops the loop and gates the line. STATUS is read-only, and any write to it clears the loss-of-lock flag. COARSE and FINE hold the live codes and accept writes only while the controller is idle or in manual mode. A FINE write above 32 is stored as 32. ZERO, GAIN, LOCKWIN and STEP can be written at any time. The state field reads 0 idle, 1 fill, 2 calibrate, 3 search, 4 track, 5 standby, 6 blank and 7 manual.

## Operation

After reset the controller is idle, with the line gated, coarse 0 and fine 0. You start it by writing CTRL:

| CTRL | Start |
|---|---|
| 0x03 | cold start: fill, coarse search, calibration at the code found, tracking |
| 0x01 | fill, coarse search, tracking on the stored ZERO |
| 0x05 | track-only start from the written COARSE, FINE and ZERO |
| 0x09 | manual codes from COARSE and FINE, no loop |

The fill enables the line and waits 4 updates. A cold start or search start first sets coarse 0 and fine 0.

The coarse search spends 4 updates at every code, two to settle and two samples. ZERO is not known yet, so a sample is tap leading when the count exceeds the mid count (8.0) and input leading when it is below. A code gives a sign only when both samples agree. The search passes over input-leading to tap-leading changes and stops at the first tap-leading to input-leading change, where it keeps the code below with fine 0. If the last sign at code 31 is tap leading, fine is set to 32 for one more test, and the search ends there when that test is input leading. Anything else sets search failed and returns to idle.

Because the count comes from the detector register, the two samples at a code are read in its third and fourth updates but were taken in its second and third. The line has settled by then, so the search needs no extra update.

Calibration then runs at the code that the search found. It raises `cal`, waits 4 updates and sums the next 32 counts. ZERO receives the rounded average with 4 fractional bits. An average outside 3 to 13 counts sets calibration failed and returns the controller to idle with ZERO unchanged. Calibration takes 36 updates. It is placed after the search because the skew between the two detector paths depends on the edge rate of the taps, and the edges at coarse 0 are about twice as fast as at the lock code. A zero point taken at coarse 0 leaves up to about 1.6 ps of that skew uncorrected at lock.

Tracking takes the error e = 16 count - ZERO in sixteenths of a count. The increment round(2e / 2^shift), in 1/32 of a fine unit, is added to an accumulator with 5 fractional bits, and the carry steps the fine code. The accumulator starts at one half on every entry to tracking. When the count is 16 (or 0) for a second update in a row, fine steps up (or down) by the slew step instead and the accumulator holds. A slew field of 0 steps one unit. Past fine 32 the coarse code rises by one and fine falls by STEP, and below fine 0 the reverse applies. At coarse 31 or coarse 0 the fine code saturates instead.

STEP is the coarse step in fine units at a handover. It is one number for every code, and you write it from the line bench's measurement of the coarse step over the fine unit. The search does not measure it, because it sees only the sign of the count at fine 0 of each code and never a delay. A STEP that is too large or too small leaves a phase jump at every handover, which tracking then removes.

Lock is declared when the count stays within the window of ZERO for the hold number of updates in a row. It is kept until a slew, loss of lock, sleep, a ZERO write or a new start. A ZERO write during tracking clears `locked` so that lock is qualified again on the new target. Loss of lock is 8 saturated counts in a row, or a fine code that saturates at either end of the coarse range. It clears `locked` and sets the sticky STATUS flag, and tracking continues.

With the loop at GAIN shift s, the small-signal gain per update is Kpd x Kfine x 2^-s, where Kpd is in counts per ps and Kfine in ps per fine unit. Choose s so that this gain lies between 0.1 and 0.35.

A cold start at 2.5 GHz must lock within 1 us, which is 312 updates. The fill takes 4, the search 4 a code (at most 128, plus 4 for the full-fine test), calibration 36, the discarded count 1 and the lock window 16, so fine acquisition has at least 123 updates left.

## Detector register

The transistor flops launch pd about 1000 ps (four input cycles at 4 GHz) before the ck_div edge that reads it, and the flow takes 1250 ps of the 2000 ps update as pd's input delay. That leaves about 700 ps, while the count, the tracking step and the coarse handover take about 1.7 ns on LVT cells at the slow corner. The 16 pd bits are therefore registered on ck_div, and every use of the count runs from the registered value: tracking, slew detection, calibration averaging, search signs, lock and loss of lock. The bits are registered rather than the 5-bit count so that the input path holds no logic and keeps its margin if the detector's launch time moves.

The register adds one update of latency to the loop. A code change reaches the count two updates later, so the slew continues for one update after the phase has entered the detector's linear range, and that last step is taken blind. The first count that is no longer saturated in the slew's direction therefore takes the last slew step back, and the accumulator restarts at one half. The count of the next update was sampled on the code that was taken back, so that update holds the codes and the accumulator, as after the search. The loop thus lands on the first code whose count was seen unsaturated. This needs one slew step to stay shorter than the linear range, or a step could carry the phase across it, and the step of 2 units is 2.8 ps at ss against a linear range of about 3 ps. The integrator loop at a gain of 0.35 or less stays well damped with the extra update.

When tracking starts after the search or after calibration, the registered count was sampled before the last code step or while `cal` was still high. The first tracking update therefore only refills the register and holds the codes, the accumulator and the lock count. A track-only start and the wake from standby need no such update, because the codes and `cal` are unchanged through the fill and the blanking.

## Standby

Sleep sets a catch flop asynchronously and `locked` falls at once. The catch flop passes through a two-flop synchroniser, and the update that sees it gates the line and holds every code. Every register keeps its value in standby, so a short first ck_div cycle after the clock restarts changes nothing. After sleep falls, the catch flop clears in the next update and the synchroniser releases two updates later.

What follows the release depends on a flag that is set at the first lock and cleared by reset and by every CTRL write. With the flag set, the controller enables the line, blanks 4 updates with the codes held, and tracks with a 4-update lock window. With the flag clear, the held codes and ZERO may come from a search or calibration that was cut short, so the controller starts again as its CTRL asks, from the fill and the search. A start written to CTRL while sleep is asserted waits in standby with the line gated and begins after the release.

ck_div must run for 4 cycles after sleep rises. Because the catch flop keeps a sleep pulse while the clock is stopped, standby is still taken, late, when the clock restarts after a shorter gap.

## Verification

The logic has two Icarus testbenches in tb/, and each has a make target and a sign-off command bench.

| Make target | Testbench | Sign-off bench | Figures on stdout |
|---|---|---|---|
| logic-tb | dll_ctrl_tb | python3 benches/logic.py | `failures = N` (failed cases), `cases = N` |
| logic-reset | dll_ctrl_reset_tb | python3 benches/reset.py | `unknown_outputs = N` |

The command benches build through the make targets logic-tb-build and logic-reset-build into build/ctrl/, run the testbench from the project root and write its log to $SIGNOFF_DIR when that is set. Each compile writes a private file and renames it, so several sign-off runs can build at once. A bench exits non-zero when make or vvp fails, when the log lacks its closing line, or when a line or a count does not parse. Progress and the testbench log go to stderr.

The reset testbench asserts rst_n with every other input and ck_div unknown, runs the clock in reset, releases it with known inputs, and asserts reset again while tracking with the inputs unknown. It samples all 48 output bits 12 times and ends with `reset unknown outputs: N`, the number of output bits that were ever unknown. It reads 0.

The main testbench closes the loop around a real-number model of the line and detector (delay from coarse and fine code, 16 Gaussian thresholds from a fixed seed, a level-sensitive count that wraps at one and at half a period). The model uses a 12 ps coarse step, a 0.5 ps fine unit and a 1 ps threshold sigma unless a case sets others, and it flags any unknown or non-thermometer code. It drives pd half an update after each edge, so a code change or a forced count reaches the controller's count two updates later, as on the chip. It can add a skew between the detector paths that scales with the line delay at the current code, as the edge time does, and is the same with `cal` high and low. When delay(31,32) equals the period exactly, the full-fine test sees a count equal to the mid count and the search fails, so the sweep at 2.5 GHz starts 1 ps above it. The bench prints each case and ends with `N passed, N failed`. Cold-start update counts run from the CTRL write, and wake counts from the release of sleep.

The corner cases set the model to the transistor figures of tt, ss and ff from the sign-off run of commit 1cc29e9: the line delay at coarse 0 and fine 0, the coarse step and the fine unit from the line bench, and a threshold spread that puts as many of the seed's thresholds within 1 ps of zero as the arbiter bench's gain (5.5, 4.5 and 5.5 counts/ps) implies. Each starts tracking 3 or 5 fine units either side of the code of one period with the loop bench's 4-update lock window, and must lock within 60 updates and then hold the flag for 32 updates with coarse fixed and fine within 2 units. The previous controller, with a slew step of 4 and no take-back, fails these cases at ss by cycling over fine 1 to 10, as the transistor loop did.

The results below are from `make logic-tb` on commit c2e7f2e, the commit of the sign-off run that the project's README reports.

| Case | Result |
|---|---|
| reset in tracking clears codes and flags at once | pass |
| register reset values and writes | pass |
| track-only start 3 ps off, locks and holds 64 updates in the window | locked after 25 updates |
| constant error of +3 and -3 counts at shift 4 | fine moves by +3 and -3 units in 16 updates, lock after exactly 16 |
| saturated count slews, takes back its blind step on the first count 15, passes over the next count and integrates | pass |
| slew that lands past the linear range (count 16 after count 0) takes back its blind step | pass |
| slew field 0 steps one unit | pass |
| tt, ss and ff figures, starts 3 and 5 units either side of the period code | all 12 lock within 4 to 14 updates, fine then within 2 units |
| phase step of +5 and -5 ps in lock | back within 0.5 ps after 7 and 14 updates |
| coarse handover at both ends of fine, saturation at coarse 31 | pass |
| lock falls on the first slew, loss of lock after 8 saturated counts in the register, cleared by a STATUS write | pass |
| calibration cannot succeed (counts 16 and 0) | calibration failed, line gated |
| cold start at 4.0 GHz | search 48, calibration 36, locked after 101 updates (202 ns) |
| cold start at 2.5 GHz | search 96, calibration 36, locked after 158 updates (506 ns) |
| cold start at 4.0 GHz with the tap leading at code 0 | search keeps code 0, locked after 76 updates |
| cold start at 4.0 GHz, detector path skew of 1.6 ps at coarse 0 (2 ps spread) | ZERO 7.0 at the lock code against 10 at coarse 0, mean error -0.30 ps |
| cold start at 4.0 GHz, delay(0,0) from 230 to 249 ps in 1 ps steps | all 20 lock at one period |
| cold start at 2.5 GHz, delay(31,32) from 401 to 431 ps in 3 ps steps | all 11 lock |
| search ending in the fine range of code 31 | locked at coarse 31 |
| search beyond the line range | search failed |
| standby with +15 and -15 ps of drift, clock stopped in standby | relocked 29 and 37 updates after release |
| clock stopped one cycle after sleep, sleep pulse while stopped | codes kept, locked low, standby taken on restart |
| ZERO write during tracking | lock qualified again, mean error 0.0 ps |
| manual codes | pass |
| first tracking update after the search (count 0) or calibration (count 10) | codes, accumulator and lock count held |
| sleep asserted through reset release, start written while asleep | line gated until release, locked 105 updates after it |
| sleep during the search, calibration or tracking before the first lock | new search and calibration, locked 105 updates after release |

The relock after -15 ps of drift takes 37 updates, exactly the 37 that 120 ns allows at 2.5 GHz. The slew of 2 units covers 1 ps an update on the hand-set 0.5 ps unit, against 2 ps with the old step of 4. The relock row itself needs the model fitted at each corner and the drift measured on transistors, and is still open.

`make logic-lint` reads rtl/ with read_slang in Yosys and synthesises `dll_ctrl`. The generic netlist has 1336 cells. The `sleep` input drives the asynchronous set of the catch flop and must be constrained as an asynchronous input.

The kit's OpenROAD flow (`bash flow/run.sh`, read by `python3 benches/flow.py`) maps the controller on LVT cells, because on RVT cells the tracking step does not fit the 2 ns update at the slow corner. It is timed at the slow and fast corners with a 5% derate.

The figures below are from the flow bench of the sign-off run of commit c2e7f2e.

| Flow result | Value |
|---|---|
| placed cells, without fill and tap cells | 1709 |
| design area | 199 um2 |
| worst setup slack (slow corner) | +98.6 ps |
| worst hold slack (fast corner) | +18.9 ps |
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

The wrapper holds the controller in reset while rst_n is low. When rst_n is high it writes ZERO = 8.0, COARSE, FINE, GAIN, LOCKWIN and STEP and a track-only start on a private 2 ps clock, and runs all but the last fill update on that clock too. The line holds no edge before the forwarded clock starts, and the divider's first two ck_div edges come before any sample is taken, so the clock is handed over after the second edge. The third edge is the last fill update and loads the first real sample into the detector register, and tracking starts on the fourth. ZERO = 8.0 serves tracking updates 1 to N. The calibrated ZERO is written in update N, serves from update N + 1 and clears `locked`, so one run settles first uncalibrated and then calibrated.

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
| zero_update | tracking update N that writes the calibrated ZERO, 0 for never | |

```
# track-only start at 4 GHz
coarse 9
fine 10
gain 4
slew 2
window 6
hold 4
step 24
zero 7.5
zero_update 20
```

To read another file, add `"+preset+NAME"` to `sim_args` in the d_cosim model line. The ngspice parser rejects `=` inside that string, so the plusarg uses `+`. A missing file, an unknown key, a missing key or a value out of range prints a line that starts with `ctrl_cosim: error:` and holds the controller in reset, so the line stays gated. A bench must fail on that line.

The Icarus shim of ngspice 45 passes no change on a port of 32 bits or more, so the wrapper has one input vector (18 bits) and two output vectors (21 and 25 bits) in the order of the instance line above. Icarus keeps the declared port order, so the split is safe with `simulation="ivlng"`. A 122 ns run with 1 ps steps and the detector driven by sources took 12 s of CPU, about 0.1 ms a step, which is small beside the transistor loop.
