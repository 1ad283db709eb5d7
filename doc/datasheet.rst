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
     - pseudo-differential inverter pair of 20-fin rail inverters with cross-coupled keepers, 5-bit binary coarse bank and eight fine loads on each rail, five times the first cut
   * - dll_phase_buf
     - 8
     - four-stage buffer from a tap's true rail to one phase output, tapered from a 16-fin input at a fan-out of at most 4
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
     - 34
     - sampling clock from mux A's fan-out, gated by smp_en and delayed by four stages of two stacked 20 nm devices
   * - dll_div8
     - 114
     - self-starting divide-by-8 of four static C2MOS master-slave flops with local clock inverters, giving ck_div and smp_en
   * - dll_code_drv
     - 148
     - two sized inverters with wire loads on each of the 37 code lines, between the controller and the switch gates, five times the first cut

The line holds a lead cell, eight cells in four segments and a dummy cell on tap4 (440 devices with its phase buffers and dummy muxes), and the closed loop holds 1176 with the detector, divider and code drivers. Every device is drawn at the kit's gate length of 20 nm.

Every one of the 1176 transistors carries a threshold offset (delvtrand), Gaussian with a sigma of 20 mV / sqrt(nfin). The benches carry the instance of the named seed anchor (4217), which ``python3 -m pitch_skew.mismatch anchor --out FILE`` writes as one parameter a device, named after the instance path (for example line_seg2_b_dv7). The other named seeds are birch, cobalt, dune, ember, flint, garnet and harbor. In the sign-off run of commit 464237e only the detector's 416 devices carried mismatch.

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

The controller (dll_ctrl) runs on ck_div and is reached through an 8-bit register port sampled on the rising edge of ck_div. Its ports and the details of every mode are given in its user guide (rtl/README.md).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0x0
     - CTRL
     - [0] enable, [1] calibrate, [2] track only, [3] manual
     - 0x00
   * - 0x1
     - STATUS
     - [0] locked, [1] loss of lock, [2] calibration done, [3] calibration failed, [4] range failed, [7:5] state
     - 0x00
   * - 0x2
     - COARSE
     - [4:0] coarse code
     - 0x00
   * - 0x3
     - FINE
     - [5:0] fine units, 0 to 32
     - 0x00
   * - 0x4
     - ZERO
     - [7:0] zero point in counts, 4 fractional bits
     - 0x80 (8.0)
   * - 0x5
     - GAIN
     - [2:0] shift, [7:4] slew step in fine units
     - 0x44
   * - 0x6
     - LOCKWIN
     - [3:0] updates to hold, less one, [7:4] window in counts
     - 0x3F (16 updates, 3 counts)
   * - 0x7
     - STEP
     - [5:0] coarse step in fine units, measured by the search
     - 0x15 (21)

STATUS is read-only. A write to it, or a read of it with reg_re high, clears the loss-of-lock flag. COARSE and FINE accept writes only while the controller is idle or in manual mode. The reset values of GAIN, LOCKWIN and STEP serve every corner and rate, so a cold start needs only the CTRL write.

Start-up
--------

You start the DLL in this order:

1. Bring up vdd with the forwarded clock held low, because the divider has a static state only with its clock low.
2. Hold rst_n low, then start the clock. rst_n is released through a two-flop synchroniser, so the controller leaves reset 2 ck_div cycles after its release.
3. Write CTRL = 0x03 for a cold start with calibration. The controller fills the line, searches the coarse code, measures the coarse step, calibrates the zero point at the code found and tracks.
4. Wait for locked, or poll STATUS. A STATUS read with calibration failed or range failed set means that the DLL did not lock, and the line is gated again.

The table gives the length of each step in updates (ck_div cycles) and its time at both ends of the rate range. An update is 8 input periods, 3.2 ns at 2.5 GHz and 2.0 ns at 4.0 GHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Updates
     - 2.5 GHz
     - 4.0 GHz
   * - reset release through the synchroniser
     - 2
     - 6.4 ns
     - 4.0 ns
   * - line fill
     - 4
     - 12.8 ns
     - 8.0 ns
   * - coarse search, 4 updates a code, at most 32 codes, with the coarse-0 probe and the full-fine test at code 31 when they run
     - at most 136
     - at most 435 ns
     - at most 272 ns
   * - coarse step measurement (5 when the lock lies in one code)
     - 46
     - 147 ns
     - 92 ns
   * - calibration
     - 36
     - 115 ns
     - 72 ns
   * - one discarded count and the lock window, after a fine acquisition that starts within a unit or two of the lock code
     - 17 and the acquisition
     - 54.4 ns and the acquisition
     - 34.0 ns and the acquisition

The cold lock with calibration, from the CTRL write to locked, is 568.0, 465.6 and 721.6 ns at 2.5 GHz and 291, 251 and 343 ns at 4.0 GHz at tt, ss and ff (model, sign-off run of commit b3b8310), against the specification's 1 us. The search ends near the lock, so the fine acquisition is short, and a search at 4.0 GHz passes fewer codes than at 2.5 GHz.

Interface requirements
----------------------

Sleep must stay asserted with the forwarded clock running for 4 controller cycles, so that the synchroniser can gate the line and freeze the codes. locked falls at once with sleep. Every register and code is kept in standby, and after sleep falls the DLL relocks in 68.8, 36.8 and 84.8 ns at 2.5 GHz after the drift that 40 C causes at tt, ss and ff on the anchor instance (model, sign-off run of commit b3b8310); a drift that crosses more coarse carries takes longer. A wake assumes the rate of the last burst, so you must write a start to CTRL when the input rate changes. The forwarded clock must start low after power-up, because the divider has a static state only with its clock low.

Performance
-----------

Every figure comes from the sign-off run of commit b3b8310: the line, arbiter, divider, spacing, model, loop, budget and supply benches at tt, ss and ff on the schematic netlists, with every transistor on the named seed anchor (4217), and the doubled arbiter-bank wire loads at tt. The Source column says whether a figure comes from the schematic or from the real-number model, which is fitted in the same run at each corner from short transistor runs of the line and the arbiter bank. None comes from a layout. Every row of the line, spacing, divider and supply benches and of the flow read as in the sign-off run of commit af07182 to the last digit, because their circuits and decks did not change. The detector's new offset ladder moves the rows of the arbiter, model and loop benches. The random-jitter row comes from budget bench reruns on the commit after it (see Random jitter). The Margin column gives the least distance to the limit over the three corners, and the corner where it is least. A limit marked (project) is the project's own row, and one marked (plan) is a budget of the plan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - Margin
     - tt
     - ss
     - ff
   * - Line delay at coarse 0, fine 0, running 4.0 GHz clock (range_low)
     - schematic
     - at most 250 ps
     - 100.9 ps (ss)
     - 103.5 ps
     - 149.1 ps
     - 72.5 ps
   * - Line delay at coarse 31, fine 32, under a clock slow enough to pass it (range_high)
     - schematic
     - at least 400 ps
     - 49.3 ps (ff)
     - 724.2 ps
     - 1149.0 ps
     - 449.3 ps
   * - Least overlap of adjacent coarse codes
     - schematic
     - at least 0.25 step
     - 0.10 step (ff)
     - 0.37
     - 0.38
     - 0.35
   * - Every coarse and fine step lengthens the line
     - schematic
     - 1
     - met
     - 1
     - 1
     - 1
   * - Worst carry against the mean coarse step (carry_spread)
     - schematic
     - at most 2 units (project)
     - missed by 1.55 (ss)
     - 2.22
     - 3.55
     - 2.88
   * - Fine unit, mean over the range
     - schematic
     - at most 1 ps (plan)
     - 0.50 ps over (ss)
     - 0.90 ps
     - 1.50 ps
     - 0.54 ps
   * - Coarse step in mean fine units
     - schematic
     -
     -
     - 21.1
     - 20.5
     - 21.6
   * - Phase hit of a coarse handover at carries 7 and 15, both ways, four clock phases, ph0 to ph270 and tap4
     - schematic
     - at most 2.5 ps (project)
     - missed (edge lost, tt and ss)
     - edge lost (326 ps)
     - edge lost (512 ps)
     - 29.1 ps
   * - Sampling margin, 2.5 and 4.0 GHz
     - schematic
     - at least 10 ps
     - 13.0 ps (ff)
     - 42.6 ps
     - 24.4 ps
     - 23.0 ps
   * - smp_en separation from the gate latch clock
     - schematic
     - at least 10 ps (project)
     - 28.3 ps (ff)
     - 48.8 ps
     - 65.2 ps
     - 38.3 ps
   * - Zero-point count of the fixed seed at 4.0, 3.2 and 2.5 GHz
     - schematic
     - 3 to 13
     - 4 counts
     - 7, 7, 7
     - 7, 7, 7
     - 7, 7, 7
   * - Instances whose calibration count lies outside 3 to 13, worst of 4.0, 3.2 and 2.5 GHz (zero_point_spread)
     - schematic, estimate
     - at most 0.3% (project)
     - 0.274% (ff)
     - 0.009%
     - 0.000%
     - 0.026%
   * - Instances that can rest more than 3 ps from the zero point after calibration, 4.0 GHz (zero_point_rest)
     - schematic, estimate
     - at most 0.3% (project)
     - missed by 15.49% (ss)
     - 5.97%
     - 15.79%
     - 0.99%
   * - Offset that calibration cannot see, mean plus 3 sigma over 8 named seeds (cal_blind_offset)
     - schematic
     - at most 0.5 ps (project)
     - 0.05 ps (ss)
     - 0.37 ps
     - 0.45 ps
     - 0.27 ps
   * - Detector gain at the zero point
     - schematic
     -
     -
     - 1.5 counts/ps
     - 0.75 counts/ps
     - 2.0 counts/ps
   * - Widest gap between thresholds within 3 ps of the zero point (dead band)
     - schematic
     - reported
     -
     - 2.00 ps
     - 2.00 ps
     - 2.00 ps
   * - Divider output periods that are not 8 input periods, 4.4 GHz, 8 named seeds, at -40 and 125 C (divider_count)
     - schematic
     - 0 (project)
     - met
     - 0, 0
     - 0, 0
     - 0, 0
   * - Each adjacent phase spacing, worst pair, mean plus 3 sigma over 30 seeds, 4.0 GHz (phase_spacing)
     - schematic
     - at most 5 ps
     - 1.48 ps (ss)
     - 2.96 ps
     - 3.52 ps
     - 2.94 ps
   * - Move of one phase spacing over four fine codes at the lock code, no mismatch (spacing_fine_move)
     - schematic
     - at most 0.1 ps (project)
     - missed by 0.018 ps (ss)
     - 0.078 ps
     - 0.118 ps
     - 0.056 ps
   * - Count change of one fine unit at the lock code
     - model fit
     - at most 5 (project)
     - 3.81 (ff)
     - 1.16
     - 0.65
     - 1.19
   * - Cold lock with calibration, 2.5 GHz
     - model
     - at most 1000 ns
     - 278.4 ns (ff)
     - 568.0 ns
     - 465.6 ns
     - 721.6 ns
   * - Cold lock with calibration, 4.0 GHz
     - model
     - at most 1000 ns
     - 657 ns (ff)
     - 291 ns
     - 251 ns
     - 343 ns
   * - Relock from standby after the 40 C drift measured at the 2.5 GHz lock code, each allowed sign
     - model
     - at most 120 ns, 90 ns (project)
     - 5.2 ns (ff)
     - 68.8 ns
     - 36.8 ns
     - 84.8 ns
   * - Drift of the 2.5 GHz lock code 40 C away (largest)
     - schematic
     -
     -
     - -13.2 ps
     - -4.8 ps
     - +17.4 ps
   * - Loop bandwidth at shift 4, 500 MHz updates
     - model
     - at most 30 MHz
     - 23.3 MHz (ff)
     - 6.5 MHz
     - 3.5 MHz
     - 6.7 MHz
   * - Cold starts failing to lock at one period, 2.5 to 4.0 GHz in 0.1 GHz steps
     - model
     - 0 (project)
     - met
     - 0
     - 0
     - 0
   * - Bad codes and handovers more than 2 units off in the model's runs (code_errors)
     - model
     - 0 (project)
     - met
     - 0
     - 0
     - 0
   * - Starts with delay(0,0) at 251 and 252 ps that report a range failure
     - model
     - reported
     -
     - 2 of 2
     - 2 of 2
     - 2 of 2
   * - Closed loop locked at 4.0 GHz, DLL on its supply network
     - schematic
     - 1
     - met
     - 1
     - 1
     - 1
   * - Static phase error of tap4 after calibration, on the anchor instance. A die whose calibration count lies in the ladder's outer part can lock several ps from the zero point, and by the project's estimate 5.97%, 15.79% and 0.99% of instances at tt, ss and ff can rest more than 3 ps from it (zero_point_rest)
     - schematic
     - at most 3 ps
     - 2.40 ps (tt)
     - 0.60 ps
     - 0.50 ps
     - 0.16 ps
   * - Static phase error of tap4 before calibration, at the reset ZERO of 8 on the run's thresholds
     - schematic
     - reported
     -
     - 0.11 ps
     - 1.70 ps
     - 0.72 ps
   * - Deterministic jitter, worst phase, in a window without a coarse handover
     - schematic
     - at most 5 ps
     - missed at a coarse handover
     - 0.12 ps
     - 0.12 ps
     - 0.11 ps
   * - Analog power, 4.0 GHz, controller excluded
     - schematic
     - at most 3 mW (tt)
     - 0.55 mW (tt)
     - 2.45 mW
     - 1.79 mW
     - 3.45 mW
   * - Model against transistors, integrator state over 8 updates after a phase step
     - model and schematic
     - at most 20%
     - 20% (every corner)
     - 0%
     - 0%
     - 0%
   * - Added random jitter, worst phase (ph270), 10 kHz to 2 GHz (random_jitter)
     - model budget on the schematic
     - at most 1 ps rms
     - 0.58 ps (ss)
     - 0.268 ps
     - 0.422 ps
     - 0.183 ps
   * - Supply-induced jitter, worst phase (ph270), 10 mV amplitude at 50 MHz, 4.0 GHz (supply_jitter)
     - schematic
     - at most 6 ps peak (stretch)
     - missed by 1.31 ps (ss)
     - 7.05 ps
     - 7.31 ps
     - 5.18 ps
   * - Static phase error, arbiter-bank wire loads doubled
     - schematic
     - reported
     -
     - 0.21 ps
     -
     -
   * - Phase spacing, arbiter-bank wire loads doubled
     - schematic
     - reported
     -
     - 3.09 ps
     -
     -
   * - Least coarse overlap, arbiter-bank wire loads doubled
     - schematic
     - reported
     -
     - 0.37
     -
     -
   * - Controller testbench: failures / listed misses / cases
     - model
     - 0 / - / at least 6
     - met
     - 0 / 27 / 163
     -
     -
   * - Controller outputs unknown after reset
     - logic
     - 0
     - met
     - 0
     -
     -
   * - Routed controller: setup / hold slack, violations
     - flow
     - at least 0 / 0, 0
     - 18.8 ps (hold, fast corner)
     - 80.4 ps / 18.8 ps, 0
     -
     -

Under a running 2.5 GHz clock the top coarse codes pass no edge at tt and ss, so they serve only slower clocks. A coarse handover while locked misses the 5 ps by the hit of the handover row, whenever drift carries the lock across a carry.

The transistor loop runs once at each corner, with the DLL on its supply network. The run starts one phase step from lock, and its first 8 tracking updates are compared with the model. The step is the fine code whose lead lies nearest half way from the calibrated ZERO to the end of the detector's linear range on its side, by the model's line and detector, where the model's count stays off saturation. The run goes on until the model's response to the same step has stopped moving, which is 36 to 40 updates after the step at the corners of this landing (58 with the arbiter-bank wire loads doubled), waits 2 updates more, because on a softer supply network the transistors' line once settled a little behind the model's, and then holds a window of whole dither periods, at least 6 updates. The line runs on the preset codes from the start of the deck, through a 2 ns ramp of the supply, and the controller takes its clock at 3.5 ns, so at ff the rail lies within 3 mV of its level by the first compared samples near 5 ns (sign-off run of commit 11415f2, schematic). The model is steady from the first update after which its coarse, fine, accumulator, count and lock flag repeat with one period. A static error and a jitter are printed only from a window in which the lock flag is high at every update and fine moves by at most 2 units. Settling from a large phase error, cold lock with calibration and relock run on the model, which is the specification's two-run fallback with the phase step kept on transistors.

The supply network sits between the ideal source and the block's one supply pin, so the line, code drivers, detector and divider share it. Analog power is taken from the ideal source's current.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - Package inductance, each rail
     - 0.2 nH
     - one flip-chip bump, plane and ball of a dedicated analog supply pin
   * - Package resistance, each rail
     - 50 mohm
     - the same path
   * - Grid resistance, each rail
     - 0.2 ohm, times res_scale
     - under 1 mV of IR drop at the DLL's 3.5 mA mean current with the wide line cells
   * - On-die decoupling
     - 50 pF, times cap_scale
     - about 40 times the 1.2 pF that the DLL switches in a 4.0 GHz cycle
   * - Decoupling series resistance
     - 0.4 ohm, times res_scale
     - the channel of the decap fingers, which damps the package resonance

The detector's mux puts its select ahead of one shared input stage, so calibration and tracking differ only by the matched pass gate that is open. The offset that calibration cannot see is 0.27 to 0.45 ps at mean plus 3 sigma over the 8 named seeds. Each arbiter carries a designed offset, a load on one latch output stepped as a ladder of sixteen around zero, so that the count covers the skew between the two muxes. The six middle loads step by 0.035 fF, which keeps the gain near lock, and the ten outer ones by 0.14 fF, so that a calibration count of 3 to 13 covers 3 sigma of that skew at the 2.5 GHz lock code, where it is widest (1.41, 1.77 and 1.21 ps sigma at tt, ss and ff). The fixed seed's calibration count is 7 at every rate and corner. By the project's estimate, 0.009%, 0.000% and 0.026% of instances at tt, ss and ff read a calibration count outside 3 to 13 at the worst rate. The estimate samples 200,000 instances on a ladder fitted to the fixed seed's thresholds and on the skew that one-sigma moves of the mux devices give, so it rests on one seed's arbiters (see the failure note on the calibration count outside 3 to 13). The controller makes no correction while the count equals ZERO, so the loop can rest anywhere between the two thresholds that bound the calibration level. The ladder's outer steps are 1.5 to 3.4 ps wide and the 1-fin arbiters' random spread is as wide as the mux skew, so an instance whose calibration count lies off the middle can lock several ps from the zero point. The static error after calibration is therefore measured on the anchor instance alone, and the estimate of instances that can rest more than 3 ps from the zero point at 4.0 GHz is in the row zero_point_rest (arbiter bench runs arb_tt, arb_ss and arb_ff of commit 0b1fb74, schematic, estimate; failure note on the loop resting far from the zero point). The wider ladder lowers the detector's gain near lock at ss, and the 3-count lock window then spans 4.5 to 10 ps of phase, so the flag can rise while the loop still settles from a step of a few units. The static error before calibration is printed from the same run: the loop holds the lead at which the count meets the calibrated ZERO, and the bench moves the window's error by the lead between that ZERO and the reset ZERO of 8 on the run's own measured thresholds.

The model's response to the phase step is compared with the transistors' through the integrator state, fine plus the accumulator's fraction, at each of the first 8 updates from the common preset, which the co-simulation logs. The figure is the summed difference of the two state sequences in percent of the shorter of their travels from the preset, so a loop gain twice or half the model's moves it by more than 40%.

Phase spacing
-------------

The four phases come from the taps of four equal segments, so their spacing error is set by the line's and the phase buffers' mismatch. The spacing bench (benches/spacing.py) simulates the input buffer, the code drivers, the line with its five phase buffers and three dummy muxes, both detector muxes with their input routes and fan-out loads, a 100 ohm source and 36 fF on every phase. It runs at 4.0 GHz at the corner's lock code, which it finds on the line without mismatch: the coarse code is the one that the search keeps, and the fine code is the one nearest one period under the running clock.

Every seed then runs at that code, untrimmed. Each device carries a threshold offset drawn by pitch_skew.mismatch from the seed, Gaussian with a sigma of 20 mV / sqrt(nfin). The seeds are the eight named seeds followed by 22 fixed integers, all listed in the bench. The loop would hold each seed's tap4 one period after tap0, and every fine unit is split equally over the four segments, so the bench refers each seed to lock. The line's excess e = (tap4 - tap0) - T comes off each of the first three spacings (ph0 to ph90, ph90 to ph180, ph180 to ph270) in quarters, and the fourth (ph270 to ph0 of the next cycle) is T less their sum. Spacings are read on mid-rail rising crossings after the seed has settled, which the bench checks. The figure is the worst pair's absolute mean plus 3 sigma of its error against T/4 over the 30 seeds.

Without mismatch the bench also reads the spacings at four consecutive fine codes around the lock code. The largest move of one spacing against the mean spacing is the project's row spacing_fine_move, at most 0.1 ps (design review R5).

The table gives the figures of the spacing bench in the sign-off run of commit 11415f2 on the schematic netlists, at each corner and at tt with arb_wire_scale = 2. The development runs ln_spacing4_tt, _ss, _ff and ln_spacing4w_tt read the same figures. Pairs are numbered 0 to 3 from ph0 to ph90.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - tt, wire loads doubled
   * - Lock code at 4.0 GHz without mismatch (coarse/fine)
     -
     - 8/6
     - 3/13
     - 16/1
     - 8/6
   * - Largest spacing move over four fine codes, no mismatch (spacing_fine_move)
     - at most 0.1 ps (project)
     - 0.078 ps
     - 0.118 ps
     - 0.056 ps
     - 0.095 ps
   * - Worst spacing error at the lock code without mismatch
     -
     - 0.29 ps
     - 0.60 ps
     - 0.03 ps
     - 0.42 ps
   * - Worst pair, absolute mean plus 3 sigma over 30 seeds (phase_spacing)
     - at most 5 ps
     - 2.96 ps
     - 3.52 ps
     - 2.94 ps
     - 3.09 ps
   * - Worst pair, its mean error and sigma
     -
     - 0, -0.36 ps, 0.87 ps
     - 0, -0.68 ps, 0.95 ps
     - 2, -0.15 ps, 0.93 ps
     - 0, -0.49 ps, 0.87 ps
   * - ngspice CPU of the run
     -
     - 155 s
     - 148 s
     - 153 s
     - 11.1 min

The first cut (sign-off run of commit 19fb9bd) read 8.21, 10.29 and 6.87 ps, with a sigma of 2.0 to 3.1 ps on its worst pair. The wide delay cells and the tapered phase buffers bring every pair's sigma to 0.77 to 1.07 ps (see the failure note on the phase spacing under mismatch). spacing_fine_move still misses at ss, because the lead cell is driven by the input buffer and not by a cell on the same codes (see the failure note on the spacing's fine move at ss). Every seed's run starts from the operating point and settles over 5 unmeasured edges, 9 at ss (see the failure note on seed settling).

.. image:: spacing_tt.png

The spacing error of each of the 30 seeds at tt (blue), with each pair's mean and 3 sigma (red) and the specification's 5 ps (dashed), from the spacing bench at tt in the sign-off run of commit 11415f2 on the schematic netlists. ``make spacing-plot`` draws it with pitch_skew.plots.spacing_spread from that run's spacing_seeds.txt.

Supply-induced jitter
---------------------

The supply bench (benches/supply.py) runs the blocks of the spacing bench on the DLL's supply network, so the input buffer, code drivers, line, phase buffers and detector muxes share the package, grid and decoupling of the closed loop. Every transistor carries the offsets of the fixed seed anchor (4217). The detector's arbiters and flops and the divider are not in the deck, so their current does not load the network. The codes are held at the corner's 4.0 GHz lock code, which the bench finds on the line without mismatch as the spacing bench does, because the loop's bandwidth of at most 7.7 MHz cannot follow 50 MHz. The clock comes from a 100 ohm source with 20 ps edges.

The supply ramps from zero over 2 ns. At 8 ns a ripple of 10 mV amplitude (20 mV peak-to-peak) at 50 MHz is added to the source ahead of the package. The specification does not say whether its 10 mV is an amplitude or a peak-to-peak value, so the bench takes the harder reading. Every phase must have stayed within 0.3 ps over the 1.5 ns before the ripple, or the bench fails. The window holds the 80 source edges of one whole ripple period. For each phase the bench reads every rising mid-rail crossing, takes off the time of the source edge that launched it, and then takes off the mean of these delays over the window. The result is the phase's error against an ideal 4.0 GHz grid locked to the input clock's own edges, and sij_peak_ps is the largest absolute error over the four phases.

The table gives the figures of development runs sup2_tt, sup2_ss and sup2_ff of the supply bench (``signoff sim signoff/dll.toml supply --corner tt --at arb_wire_scale=1``, and likewise at ss and ff) on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lock code at 4.0 GHz without mismatch (coarse/fine)
     -
     - 8/6
     - 3/13
     - 16/1
   * - Ripple at the line's supply pin, 50 MHz amplitude
     -
     - 9.99 mV
     - 10.00 mV
     - 9.98 mV
   * - Mean delay from the source edge to ph270
     -
     - 307.8 ps
     - 340.3 ps
     - 282.2 ps
   * - Peak error of ph0, ph90, ph180
     -
     - 2.88, 4.26, 5.69 ps
     - 3.37, 4.76, 5.95 ps
     - 1.03, 2.22, 3.99 ps
   * - Peak error of ph270, the worst phase (sij_peak_ps)
     - at most 6 ps (stretch)
     - 7.05 ps
     - 7.31 ps
     - 5.18 ps
   * - ngspice CPU, lock code and ripple run
     -
     - 97 s and 136 s
     - 96 s and 134 s
     - 98 s and 142 s

The row is missed at tt and ss and is listed in the pending file. The package and decoupling pass 50 MHz without loss, and every stage from the input buffer to the phase buffers slows by about 2.2% for 10 mV. The error therefore grows with each phase's delay from the source. Each segment adds 0.13 to 0.14 ps/mV at every corner, on top of the 0.09 to 0.34 ps/mV of the input buffer, lead cell and phase buffer that ph0 sees. Meeting 6 ps needs a rail for these blocks that attenuates 50 MHz, such as a local regulator, or cells whose delay is compensated against the supply. Neither is built.

The ripple run steps at 2 ps, as the spacing bench's seed runs do. At tt a 1 ps step read every phase's peak 0.06 to 0.08 ps higher (development run dev1ps, the same deck).

Random jitter
-------------

The random jitter that the DLL adds to its phases is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The budget bench (benches/budget.py) builds it at 4.0 GHz at each corner on the schematic netlists, without mismatch, in three steps.

One transient measures the impulse sensitivity. Its deck holds the input buffer, the lead cell, two segments, a dummy cell, phase buffers with 36 fF on tap0 to tap2 and the detector muxes on tap0 and tap2, so that tap2 is loaded as tap4 is in the line. The codes are held at the spacing bench's lock code of the corner (8/6, 3/13 and 16/1), and the bench fails unless its two segments take half a period within 5 ps. After 8 warm cycles, small charge kicks (2 ps triangles) land on the switching nodes of the input buffer, on both rails of a cell A and a cell B, and on the four stages of the tap1 phase buffer, at 8 to 10 phases across each node's transition and each in a cycle of its own. The shift of the following edge over the kick's charge is the sensitivity in s/C. The keepers tie the rails of the line, so a kick on one rail reaches the later taps as the mean of the two rails' shifts, and the line is read on both rails of tap2. The phase buffer is read at ph90 against tap1. Every sixth cycle carries no kick and serves as the reference. The same run checks the kicks: a kick of either sign at the crossing of lin_t, tap1_t and the buffer's second stage must give sensitivities within 10% of each other, a readout must stay within 5% of its largest shift in the cycles that kick only the other group, and no node's sensitivity may end its span above half its peak.

A noise deck then holds every net of each block at its level from the transient at each kick's phase, and .noise gives the current noise into the kicked node, read through the source that holds it. Each spectrum is fitted as white plus flicker up to 1 GHz. The white part adds half the cycle integral of the sensitivity squared times the white density to the variance of each edge, and the edges come at 4.0 GHz, so that variance spreads over 0 to 2 GHz. The flicker part passes through the cycle integral of the sensitivity times the flicker amplitude, taking the devices of a node as one source, which is the larger estimate. The result is integrated from 10 kHz to 2 GHz.

The detector reads tap4 against tap0, so the loop high-passes the line's noise at tap4 through 1 - L/(1+L) with L(z) = g z^-2 / (1 - z^-1) at 500 MHz updates. Tap k keeps k/4 of the correction, so it carries the cells behind it through k/4 of L/(1+L) and the cells ahead of it through the rest. Above 250 MHz the loop corrects nothing. The gain that the model bench fits is not available to another bench, so the budget takes half the gain fitted in the sign-off run of commit b3b8310 (0.58, 0.33 and 0.60 counts a unit at shift 4, a bandwidth of 1.7 to 3.2 MHz). That is the weakest high-pass that is plausible, which makes the figure an upper bound. The input buffer and the lead cell sit ahead of tap0 and move tap0 and tap4 alike, and the phase buffers sit behind the taps, so their noise reaches the phases unfiltered. Every cell of the line is taken as the measured cell A or B, and the lead cell as cell B.

The table gives the figures of budget bench runs rj2_budget_tt, _ss and _ff on the commit after that sign-off run, which takes those gains, estimated from the schematic. They read as the sign-off run, which still took the earlier gains, to 0.0001 ps. ph270 is the worst phase at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Added random jitter, worst phase, 10 kHz to 2 GHz (random_jitter)
     - at most 1 ps rms
     - 0.268 ps
     - 0.422 ps
     - 0.183 ps
   * - Share of the delay cells (lead cell and line)
     -
     - 0.103 ps
     - 0.146 ps
     - 0.079 ps
   * - Share of the input buffer
     -
     - 0.241 ps
     - 0.387 ps
     - 0.159 ps
   * - Share of the phase buffer
     -
     - 0.055 ps
     - 0.082 ps
     - 0.041 ps
   * - ngspice CPU of the run
     -
     - 150 s
     - 150 s
     - 160 s

The white part sets nearly all of the figure, so the loop's high-pass moves no figure by 0.001 ps, and the input buffer, whose stages have 1 to 5 fins, sets most of it. The budget runs at 4.0 GHz alone. The longer line at 2.5 GHz, with slower edges in its cells, has not been estimated, and the pending list carries it. The budget also leaves out the code drivers, whose outputs sit at the rails at lock, the detector and the divider, which are not on the path of a phase, noise on the supply, mismatch, and the line noise that the detector's sampling folds into the loop's band.

.. image:: phase_noise_tt.png

The estimated phase noise of ph270 at tt by source, from the budget bench's phase_noise.txt in development run rj_budget_tt of commit 677beed (schematic). ``make budget-plot`` draws it with pitch_skew.plots.phase_noise.

Plots
-----

The plots are drawn by ``python3 -m pitch_skew.plots`` (``make plots``) from the sign-off run of commit b3b8310 on the schematic netlists. The line, spacing and budget benches did not change, so their plots are as before.

.. image:: tuning_curves.png

The line delay from tap0 to tap4 at fine 0 and full fine over the 32 coarse codes, at tt, ss and ff (line bench). The grey lines are one period at 4.0 and 2.5 GHz. The right panel gives the overlap of each pair of adjacent coarse codes at tt, in coarse steps, with the arbiter bank's wire loads as estimated and doubled, against the specification's 0.25 steps. The doubled loads leave the least overlap at 0.37 steps (see Arbiter bank wire loads).

.. image:: lock_transient_tt.png

The closed loop at tt (loop bench): tap4's error and the fine code from the preset at fine 10 of coarse 8, through the 8 compared updates and on to the window. The line runs on the preset codes from the start of the deck and settles before the controller takes its clock at 3.5 ns. The preset lies 5.46 ps from the zero point at a count of 3, in the ladder's outer part, so the loop steps down one fine unit every 4 to 8 updates and holds fine 5 from about 64 ns. The transistors' integrator state reads as the model's at every compared update, and the comparison reads 0% against the limit of 20%.

.. image:: step_response_ss.png

The phase-step run at ss, from fine 6 against the lock code's 12, 8.71 ps from the zero point at a count of 11. From the same preset the transistors' tap4 error lies within 0.1 ps of the model's for the first six updates and 0.5 ps apart at the seventh, their fine code and accumulator follow the model's at every compared update, and the comparison reads 0% at every corner.

.. image:: controller_layout.png

The controller routed by the kit's OpenROAD flow on ASAP7 LVT cells, 27.7 um square (flow run of commit 6d4480a, ``bash flow/run.sh``), drawn by ``make layout-plot`` from the flow's final GDS. M1 is grey, and M2 to M7 are blue, green, red, orange, purple and brown. The wide purple and orange straps are the power grid. The same flow timed both library corners with a 5% derate: the worst setup slack is 80.38 ps at the slow corner and the worst hold slack 18.83 ps at the fast corner, with no route violation.

Planted faults
--------------

Each planted fault is a patch that the sign-off applies to a copy of the project, and it must make the named row fail. The patches are in tests/faults/, and each begins by saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench
     - Row that catches it
   * - the take-back after a slew turned into a second blind step (logic)
     - controller testbench
     - logic_bench
   * - the arbiters' offset ladder written in aF in place of fF (circuit)
     - model
     - rate_sweep
   * - the arbiters' q route load on the stack node (wire load)
     - arbiter
     - zero_point_spread
   * - flop 2 of the divider with its slave on its master's clock phases (circuit)
     - divider
     - divider_count
   * - a fast 12-fin output stage in the detector mux (circuit)
     - arbiter
     - none, listed in the pending file

The divider fault opens both latches of flop 2 while ck is low, so the counter no longer divides by 8. In the sign-off runs of commits af07182 and b3b8310 it read 112 wrong output periods at tt and ff at -40 and 125 C and 110 at ss and -40 C, against 0 without it. At ss and 125 C, the slowest point, it read 0. Why the counter still divides by 8 there was not examined, because the other five points catch the fault. The route fault raises every threshold by about 2 to 4 ps. The fixed seed still reads 5, but the ladder's centre then lies 3.2, 4.7 and 2.1 ps from the calibration point at tt, ss and ff, and 0.66%, 0.16% and 1.34% of sampled instances read outside 3 to 13. The mux fault moves smp_en separation to 38.6, 48.2 and 31.8 ps at tt, ss and ff, still above 10 ps. Its faster output edge shrinks the ladder's step in time, but the share outside 3 to 13 reaches only 0.12% at ff, so no row of the arbiter bench catches it. Both sets of figures come from the planted-fault runs of the sign-off run of commit b3b8310.

Simulation cost
---------------

The closed loop holds 1176 devices. At each corner the loop bench runs one deck: the phase step, its 8 compared updates, the updates until the model's response to the step has stopped moving and 2 more, and a window of at least 6 updates, 96 to 104 ns at the corners and 140 ns with the arbiter-bank wire loads doubled. The whole sign-off run of commit b3b8310 took 82.5 minutes on 8 cores and 499 CPU-minutes, 51.7 minutes of benches and 30.6 minutes of planted faults (74.6 minutes and 423 CPU-minutes for commit af07182, before the wider ladder lengthened the loop decks), over the 60 minutes that a landing may take here and far over the 30 minutes and 150 CPU-minutes that CI aims at. This is listed in the pending file. Settling from a large phase error, cold lock with calibration and relock run on the model, which is the specification's two-run fallback with the phase step kept on transistors.

The table gives the ngspice CPU of every run of each bench in the run of commit b3b8310, one thread a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - line (sweep, running-clock handovers)
     - 12.1 min
     - 16.2 min
     - 9.3 min
   * - line, arbiter-bank wire loads doubled (no handover deck)
     - 4.7 min
     -
     -
   * - arbiter (lock codes, mux-pair deck, skew-pair deck, main deck)
     - 13.2 min
     - 12.1 min
     - 13.7 min
   * - divider (8 seeds at 4.4 GHz)
     - 6.8 min for both temperatures
     - 7.3 min for both temperatures
     - 8.1 min for both temperatures
   * - spacing (lock code, fine move, 30 seeds)
     - 11.2 min
     - 14.2 min
     - 11.6 min
   * - spacing, arbiter-bank wire loads doubled
     - 9.6 min
     -
     -
   * - model (table, lock code, drifts, thresholds and counts by rate, then Icarus)
     - 11.1 min
     - 12.1 min
     - 11.8 min
   * - loop (local fit, one closed-loop deck)
     - 38.1 min
     - 38.5 min
     - 39.6 min
   * - loop, arbiter-bank wire loads doubled
     - 51.4 min
     -
     -
   * - budget (warm run, charge kicks, .noise)
     - 3.4 min
     - 3.2 min
     - 2.8 min
   * - supply (lock code, ripple run)
     - 6.3 min
     - 5.9 min
     - 6.3 min
