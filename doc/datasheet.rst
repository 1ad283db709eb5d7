Four-phase DLL datasheet
========================

The DLL delays the forwarded clock through a line of four equal segments and servoes the line to one period, so the segment boundaries give ph0, ph90, ph180 and ph270. A stochastic detector of 16 NAND arbiters compares the line's input edge (tap0) with its 360-degree tap (tap4). The threshold spread of the arbiters turns their count into a multi-level phase error near lock, and the controller holds the count at the zero point that a calibration stores with both detector inputs on one edge. The controller runs on ck_div, one eighth of the input clock, and every ck_div edge is one update.

The design is pre-layout. Every transistor figure comes from the schematic netlists with estimated wire loads (0.15 fF a local net, 2.5 fF a detector fan-out net, 36 fF a phase output) and junction areas. Nothing is drawn on ASAP7.

Blocks
------

.. list-table::
   :header-rows: 1
   * - Block
     - Devices
     - Function
   * - dll_inbuf
     - 38
     - input buffer, glitch-free line gate (line_en captured on the falling edge of ck_ref), split into lin_t and lin_c
   * - dll_delay_cell
     - 34
     - pseudo-differential inverter pair with cross-coupled keepers, 5-bit binary coarse bank and eight fine loads on each rail
   * - dll_phase_buf
     - 4
     - two-stage buffer from a tap's true rail to one phase output
   * - dll_pd_mux
     - 20
     - 2:1 mux whose select sits ahead of one shared input stage (matched pass gates, a spare stage for the input not selected), with a slow fan-out driver for 16 arbiters, which widens their spread in time
   * - dll_arbiter
     - 10
     - cross-coupled NAND2 latch of 1-fin devices
   * - dll_pd_flop
     - 12
     - flop that samples one arbiter once in eight cycles
   * - dll_smp_clk
     - 26
     - sampling clock from mux A's fan-out, gated by smp_en and delayed
   * - dll_div8
     - 68
     - self-starting synchronous divide-by-8 giving ck_div and smp_en
   * - dll_code_drv
     - 148
     - two sized inverters with wire loads on each of the 37 code lines, between the controller and the switch gates

The line holds a lead cell, eight cells in four segments and a dummy cell on tap4 (420 devices with its phase buffers and dummy muxes). The detector holds 428 devices, and the closed loop 1102 with the code drivers.

Every one of the 1102 transistors carries a threshold offset (delvtrand), Gaussian with a sigma of 20 mV / sqrt(nfin). The benches carry the instance of the named seed anchor (4217), which ``python3 -m pitch_skew.mismatch anchor --out FILE`` writes as one parameter a device, named after the instance path (for example line_seg2_b_dv7). The other named seeds are birch, cobalt, dune, ember, flint, garnet and harbor. In the sign-off run of commit 464237e only the detector's 416 devices carried mismatch.

Ports
-----

.. list-table::
   :header-rows: 1
   * - Port
     - Direction
     - Description
   * - ck_in
     - in
     - forwarded clock, 2.5 to 4.0 GHz, CMOS levels, near 50% duty
   * - ph0, ph90, ph180, ph270
     - out
     - phases to the lanes, each loaded by 20 fF of route and four 4 fF lanes
   * - coarse[4:0], fine[31:0]
     - in
     - line codes from the controller; coarse 0 is the shortest delay, fine is a thermometer code
   * - line_en
     - in
     - 0 gates the line (standby)
   * - cal
     - in
     - 1 ties both detector inputs to tap0
   * - pd[15:0]
     - out
     - sampled arbiter decisions; 1 means tap4's edge won (line too short)
   * - ck_div
     - out
     - controller clock, ck_in / 8
   * - vdd, vss
     - supply
     - 0.7 V plus or minus 5%

The controller's ports and registers are described in its user guide (rtl/README.md).

Interface requirements
----------------------

Sleep must stay asserted with the forwarded clock running for 4 controller cycles, so that the synchroniser can gate the line and freeze the codes. locked falls at once with sleep. The forwarded clock must start low after power-up, because the divider has a static state only with its clock low.

Performance
-----------

Every figure comes from the sign-off run of commit 464237e: the line, arbiter, model and loop benches at tt, ss and ff on the schematic netlists, and the doubled arbiter-bank wire loads at tt. The Source column says whether a figure comes from the schematic or from the real-number model, which is fitted in the same run at each corner from short transistor runs of the line and the arbiter bank. None comes from a layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - tt
     - ss
     - ff
   * - Line delay at coarse 0, fine 0, running 4.0 GHz clock
     - schematic
     - at most 250 ps
     - 150.2 ps
     - 226.2 ps
     - 100.5 ps
   * - Line delay at coarse 31, fine 32
     - schematic
     - at least 400 ps
     - 707.7 ps
     - 1140.3 ps
     - 433.7 ps
   * - Least overlap of adjacent coarse codes
     - schematic
     - at least 0.25 step
     - 0.46
     - 0.49
     - 0.42
   * - Every coarse and fine step lengthens the line
     - schematic
     - 1
     - 1
     - 1
     - 1
   * - Fine unit, mean over the range
     - schematic
     -
     - 0.82 ps
     - 1.37 ps
     - 0.48 ps
   * - Fine unit at the lock code
     - schematic
     -
     - 1.03 ps
     - 1.44 ps
     - 0.52 ps
   * - Coarse step in mean fine units
     - schematic
     -
     - 21.0
     - 20.6
     - 21.2
   * - Segment spacing drift over four fine codes
     - schematic
     -
     - 0.09 ps
     - 0.14 ps
     - 0.05 ps
   * - Phase hit of a coarse handover, running clock
     - schematic
     - at most 2.5 ps (project)
     - 0.86 ps
     - 5.68 ps
     - 6.10 ps
   * - Sampling margin, 2.5 and 4.0 GHz
     - schematic
     - at least 10 ps
     - 39.9 ps
     - 25.1 ps
     - 31.3 ps
   * - smp_en separation from the gate latch clock
     - schematic
     - at least 10 ps (project)
     - 62.9 ps
     - 89.7 ps
     - 43.1 ps
   * - Zero-point count, fixed-seed instance (seed anchor, 4217)
     - schematic
     - 3 to 13
     - 10
     - 12
     - 9
   * - Detector gain at the zero point
     - schematic
     -
     - 3.5 counts/ps
     - 1.5 counts/ps
     - 4.5 counts/ps
   * - Threshold spread, one sigma
     - schematic
     -
     - 1.57 ps
     - 2.66 ps
     - 1.09 ps
   * - Detector-B mux path offset
     - schematic
     -
     - -1.57 ps
     - +0.01 ps
     - -1.71 ps
   * - Count change of one fine unit at the lock code
     - model fit
     - at most 5 (project)
     - 3.59
     - 2.15
     - 2.34
   * - Loop gain per update (shift 5)
     - model fit
     -
     - 0.112
     - 0.067
     - 0.073
   * - Loop bandwidth, 500 MHz updates
     - model
     - at most 30 MHz
     - 11.0 MHz
     - 6.0 MHz
     - 6.6 MHz
   * - Cold lock with calibration, 2.5 GHz
     - model
     - at most 1000 ns
     - 420.8 ns
     - 305.6 ns
     - 609.6 ns
   * - Cold lock with calibration, 4.0 GHz
     - model
     - at most 1000 ns
     - 195 ns
     - 143 ns
     - 255 ns
   * - Drift at the lock code 40 C away, at 2.5 GHz
     - schematic
     -
     - +11.9 ps
     - -5.3 ps
     - +18.1 ps
   * - Relock from standby after that drift, either sign, 2.5 GHz
     - model
     - at most 120 ns
     - 84.8 ns
     - 59.2 ns
     - 116.8 ns
   * - Cold starts failing at one period, 2.5 to 4.0 GHz by 0.1 GHz
     - model
     - 0 (project)
     - 0
     - 0
     - 0
   * - Closed loop locked at 4.0 GHz
     - schematic
     - 1
     - 1
     - 1
     - 1
   * - Static phase error of tap4 after calibration
     - schematic
     - at most 3 ps
     - 2.12 ps
     - 1.40 ps
     - 1.89 ps
   * - Deterministic jitter, worst phase
     - schematic
     - at most 5 ps
     - 0.002 ps
     - 0.87 ps
     - 0.001 ps
   * - Analog power, controller excluded
     - schematic
     - at most 3 mW at tt
     - 0.82 mW
     - 0.68 mW
     - 1.02 mW
   * - Model against transistors on the phase step
     - model and schematic
     - at most 20%
     - 9.5%
     - 16.4%
     - 121.0%
   * - Static phase error, arbiter-bank wire loads doubled
     - schematic
     - reported
     - 2.22 ps
     -
     -
   * - Least coarse overlap, arbiter-bank wire loads doubled
     - schematic
     - reported
     - 0.46
     -
     -

The transistor loop starts one phase step from the code where the count meets the calibrated ZERO, at the nearest code whose count in the model lies at least 4 counts from ZERO (2, 3 and 2 fine units at tt, ss and ff), and runs for the model's settling at that corner plus an 8-update window. A static error and a jitter are printed only from a window in which the lock flag is high at every update and fine moves by at most 2 units. At ss fine alternates between 20 and 21, which sets the 0.87 ps of jitter there. At tt and ff fine held one value through the window and moved one unit at the run's last update, so the loop was still integrating a residual error of about one count when the run ended. Settling from a large phase error, cold lock with calibration and relock run on the model, which is the specification's two-run fallback in all but the length of the transistor run (13 to 17 updates, for the jitter window).

In that run the static error was mostly the offset between the two input stages of the detector-B mux, which calibration did not see, because it tied both detector inputs to tap0 through the stage that tracking does not use. The mux now puts its select ahead of one shared input stage, and the arbiter bench prints the offset that calibration cannot see as |mean| plus 3 sigma over the 8 named seeds (at most 0.5 ps as a project row). The rebuilt mux loads every tap of the line more, which is open (see the failure notes on the shared stage, its tap load and its zero count). The loop runs on the calibrated ZERO alone, so no figure before calibration is printed, since the calibrated ZERO differs from the reset ZERO at every corner.

The model's response to the phase step is compared with the transistors' through the area of each response above its own final value, which a factor of 2 in loop gain moves by 50 to 100%. At ff the model's zero point lies half a fine unit from the transistors', because the thresholds are measured on a 1 ps grid, and the model takes one more step late in the run.

Plots
-----

The plots are drawn by ``python3 -m pitch_skew.plots`` (``make plots``) from the sign-off run of commit 464237e, on the schematic netlists.

.. image:: tuning_curves.png

The line delay from tap0 to tap4 at fine 0 and full fine over the 32 coarse codes, at tt, ss and ff (line bench). The grey lines are one period at 4.0 and 2.5 GHz.

.. image:: lock_transient_tt.png

The closed loop at tt (loop bench), started two fine units long of the code where the count meets the calibrated ZERO (fine 8 against 6). Fine steps from 8 to 7 in the fourth tracking update and holds there through the 8-update window. At the last update of the run the accumulator, which integrates a residual count error of about one count, takes fine to 6, which moves tap4 by a further 0.95 ps. The static error is the mean over the window, as the loop bench defines it.

.. image:: step_response_ss.png

The phase-step response at ss, three fine units long: the tap4 error of the transistor loop in each update against the model's, from the same preset and the fit measured in the same run. The model steps one update early and two updates late, and the areas above the final values differ by 16%.

Simulation cost
---------------

The closed loop holds 1072 devices and runs 31 to 39 ns at ss, tt and ff. In the sign-off run of commit 464237e the loop bench took 18.5 to 25.3 minutes of ngspice CPU a corner (one thread): 5 to 7 minutes for the line and arbiter measurements of the model, then 13 to 18 minutes for the deck at 26 to 28 s a simulated nanosecond under load. The whole run took 37 minutes on 8 cores and 199 CPU-minutes, over the 30 minutes and 150 CPU-minutes that CI aims at, and at three of the four loop points over the 20 CPU-minutes a corner given to the loop. This is listed in the pending file. The specification's two-run fallback is used in form, with the settling from a large phase error on the model, but the transistor run is longer than ten cycles because it holds the 8-update jitter window.

The table gives the ngspice CPU of every run of each bench, in the run of commit 464237e and, in parentheses, of commit 4ca62ff. The line bench's decks are the same in both runs, and its 22% more CPU in the later run shows how much slower the machine ran.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - line
     - 10.6 min (8.5)
     - 14.0 min (10.8)
     - 8.4 min (6.7)
   * - line, arbiter-bank wire loads doubled
     - 10.4 min (9.7)
     -
     -
   * - arbiter
     - 5.8 min (6.3)
     - 6.1 min (6.5)
     - 6.0 min (5.6)
   * - model, measurements
     - 5.4 min (6.1)
     - 5.2 min (6.2)
     - 6.6 min (8.5)
   * - loop, measurements and transistor deck
     - 22.8 min (25.3)
     - 21.7 min (23.9)
     - 25.3 min (28.5)
   * - loop, arbiter-bank wire loads doubled
     - 18.5 min (23.2)
     -
     -
   * - planted fault in the detector mux, model bench
     - 5.0 min
     - 4.7 min
     - 6.1 min
