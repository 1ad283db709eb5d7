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
     - 14
     - matched 2:1 mux with the fan-out driver for 16 arbiters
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

The line holds a lead cell, eight cells in four segments and a dummy cell on tap4 (402 devices with its phase buffers and dummy muxes). The detector holds 416 devices, and the closed loop 924.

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

Every figure comes from the sign-off run of commit c2e7f2e on the schematic netlists (line, arbiter and loop benches at tt, ss and ff, and the doubled arbiter-bank wire loads at tt). None comes from the model, which is not built yet, or from a layout.

.. list-table::
   :header-rows: 1
   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Line delay at coarse 0, fine 0
     - at most 250 ps
     - 161.6 ps
     - 242.7 ps
     - 109.1 ps
   * - Line delay at coarse 31, fine 32
     - at least 400 ps
     - 718.3 ps
     - 1160.3 ps
     - 441.1 ps
   * - Least overlap of adjacent coarse codes
     - at least 0.25 step
     - 0.52
     - 0.54
     - 0.51
   * - Every coarse and fine step lengthens the line
     - 1
     - 1
     - 1
     - 1
   * - Fine unit
     -
     - 0.85 ps
     - 1.41 ps
     - 0.50 ps
   * - Coarse step in fine units
     -
     - 20.2
     - 19.9
     - 20.4
   * - Segment spacing drift over four fine codes
     -
     - 0.04 ps
     - 0.07 ps
     - 0.03 ps
   * - Sampling margin, 2.5 and 4.0 GHz
     - at least 10 ps
     - 41.6 ps
     - 45.7 ps
     - 32.5 ps
   * - Zero-point count, fixed-seed instance (seed 4217)
     - 3 to 13
     - 8
     - 8
     - 8
   * - Detector gain
     -
     - 5.5 counts/ps
     - 4.5 counts/ps
     - 5.5 counts/ps
   * - Closed loop locked at 4.0 GHz
     - 1
     - 1
     - 1
     - 1
   * - Static phase error of tap4 after calibration
     - at most 3 ps
     - 0.08 ps
     - 0.16 ps
     - 0.33 ps
   * - Static phase error before calibration
     - reported
     - 0.08 ps
     - 0.20 ps
     - 0.33 ps
   * - Deterministic jitter, worst phase
     - at most 5 ps
     - below 0.001 ps
     - 1.02 ps
     - below 0.001 ps
   * - Analog power, controller excluded
     - at most 3 mW at tt
     - 0.85 mW
     - 0.70 mW
     - 1.07 mW
   * - Static phase error, arbiter-bank wire loads doubled
     - reported
     - 0.08 ps
     -
     -
   * - Least coarse overlap, arbiter-bank wire loads doubled
     - reported
     - 0.52
     -
     -

The loop locks at every corner from a start 5 fine units long, about 10 updates after tracking starts. The slew steps 2 units while the count is saturated, and the first count that is no longer saturated takes back the step taken blind in the update before. At tt and ff the fine code then holds one value, and at ss it alternates between 4 and 5, which sets the 1.02 ps of jitter there. The fixed-seed arbiter instance counts 8 at the lock code at every corner, so the calibrated zero point equals the uncalibrated one.

Plots
-----

The plots are drawn by ``python3 -m pitch_skew.plots`` (``make plots``) from the sign-off run of commit c2e7f2e, on the schematic netlists.

.. image:: tuning_curves.png

The line delay from tap0 to tap4 at fine 0 and full fine over the 32 coarse codes, at tt, ss and ff. The grey lines are one period at 4.0 and 2.5 GHz.

.. image:: lock_transient_tt.png

The closed loop at tt, started 5 fine units long. The fine code slews from 17 to 11 in steps of 2, takes back its last step to 13 and settles at 12 by integration. The red line marks the update that writes the calibrated zero point.

Simulation cost
---------------

The closed loop holds 924 devices and 79 ns of simulated time, 23 updates on the uncalibrated zero point and 14 on the calibrated one. In the sign-off run of commit c2e7f2e each corner took about 36 minutes of ngspice CPU for the loop (26 s a simulated nanosecond, one thread) after about 2 minutes of line and arbiter measurements, and the whole run took 43 minutes on 8 cores and 215 CPU-minutes. That is over the 30 minutes a corner at which the specification asks for its two-run fallback, which is listed in the pending file.

.. list-table::
   :header-rows: 1
   * - Bench
     - tt
     - ss
     - ff
   * - line (wall time, one thread)
     - 9.2 min
     - 13.6 min
     - 6.1 min
   * - arbiter
     - 5.7 min
     - 5.5 min
     - 5.8 min
   * - loop
     - 37.7 min
     - 37.9 min
     - 38.7 min
   * - line, doubled arbiter-bank wire loads
     - 8.8 min
     -
     -
   * - loop, doubled arbiter-bank wire loads
     - 37.6 min
     -
     -
   * - controller flow (up to 4 threads)
     - 9.2 min
     -
     -
