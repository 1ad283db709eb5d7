Arbiter bank wire loads
=======================

The arbiter bank is the part of the detector between the two input muxes and the sample flops. Mux A drives fan_a and mux B drives fan_b, each to the 16 arbiters and one more input (the sampling clock's input inverter on fan_a, and on fan_b the dummy arbiter that balances it). Every arbiter is a pair of cross-coupled NANDs whose outputs q and qb go to its sample flop and its dummy load, and the sampling clock ck_smp reaches the 16 flops along the bank. Each arbiter decides on an input skew of a few picoseconds, so the bank is the block most sensitive to parasitics.

Nothing is drawn on ASAP7. The estimated wire loads in the schematics stand in for the bank's layout, and the parameter arb_wire_scale multiplies every one of them and nothing else. At arb_wire_scale = 2 you get the specification's study of doubled wire loads. Every other run keeps it at 1.

Estimated routes
----------------

The table lists every scaled load at cap_scale 1. The long nets are taken at 0.2 fF/um. The short nets inside an arbiter carry the specification's local-net estimate of 0.15 fF, which is 0.75 um at the same rate.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitor
     - Estimate
     - Basis
   * - tap0_t at the muxes
     - Cw_in0
     - 0.5 fF
     - 2.5 um, the line is folded so that tap0 and tap4 end beside the muxes
   * - tap4_t at the muxes
     - Cw_in4
     - 0.5 fF
     - 2.5 um, as tap0
   * - fan_a
     - Cw_fan_a
     - 2.5 fF
     - 12.5 um, 16 rows of 0.27 um plus a 0.5 um stub a row
   * - fan_b
     - Cw_fan_b
     - 2.5 fF
     - 12.5 um, as fan_a
   * - ck_smp
     - Cw_ck_smp
     - 2.5 fF
     - 12.5 um, along the 16 flops
   * - q and qb of each of the 17 arbiters
     - Cw_q, Cw_qb
     - 0.15 fF
     - local net
   * - stack_a and stack_b of each of the 17 arbiters
     - Cw_stack_a, Cw_stack_b
     - 0.15 fF
     - local net

The detector netlist (dll_detector and dll_arbiter) carries these loads in the arbiter and loop benches. The line bench has its own copy of the input routes and a lumped fan-out stand-in on each mux output, 2.5 fF times arb_wire_scale plus 2.4 fF for the 17 arbiter-sized gates, of which only the route scales. The mux-pair deck of the arbiter bench writes a scaled input route on every tap and a scaled route on every fan-out net, one pair for each named seed.

These loads near the bank do not scale, because they are not the bank's routes:

- the stubs of 0.5 fF on taps 1 to 3 of the line, which match the input routes at arb_wire_scale = 1
- the offset ladder on the arbiter outputs (Coff0 to Coff15), which is a designed load
- the sample outputs pd0 to pd15 and the local nets inside the muxes, flops and sampling clock

Doubled loads at tt
-------------------

Each figure comes from the schematic netlists on the circuits of commit e2b1d35, with every transistor on the named seed anchor (4217). The run column names the output folder of ``signoff sim`` at each load. The spacing figures come from the spacing bench of commit 4fb4f4a on the same circuits, and the sign-off run named in the datasheet reads the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Estimated loads
     - Doubled loads
     - Runs
   * - Static phase error after calibration (loop bench)
     - 0.06 ps
     - 1.00 ps
     - s15_loop_tt, s15_loop_tt_w2
   * - Phase spacing error, worst pair, mean plus 3 sigma over 30 seeds (spacing bench)
     - 8.21 ps
     - 8.59 ps
     - s15_spacing_tt, s15_spacing_tt_w2
   * - Least coarse overlap (line bench)
     - 0.471 steps
     - 0.469 steps
     - s15_line_tt, s15_line_tt_w2
   * - Zero-point count at 4.0, 3.2 and 2.5 GHz (arbiter bench)
     - 6, 6, 6
     - 6, 5, 5
     - s15_arb_tt, s15_arb_tt_w2
   * - Detector gain at the zero point (arbiter bench)
     - 1.75 counts/ps
     - 1.0 counts/ps
     - s15_arb_tt, s15_arb_tt_w2
   * - Threshold spread, one sigma (arbiter bench)
     - 3.00 ps
     - 4.10 ps
     - s15_arb_tt, s15_arb_tt_w2
   * - Sampling margin, to decision and to input fall (arbiter bench)
     - 34.9 ps, 65.8 ps
     - 14.9 ps, 57.7 ps
     - s15_arb_tt, s15_arb_tt_w2
   * - Phase spacing error without mismatch (spacing bench)
     - 0.70 ps
     - 1.18 ps
     - s15_spacing_tt, s15_spacing_tt_w2
   * - Offset that calibration cannot see, 8 named seeds (arbiter bench)
     - 0.360 ps
     - 0.362 ps
     - s15_arb_tt, s15_arb_tt_w2

The static error grows because the arbiters regenerate more slowly with twice the load on q, qb and the stack nodes. The offset ladder then steps further in time and the threshold spread grows by about a third, so the gap between the two thresholds around the zero point widens, and the loop parks anywhere in that gap. In the loop bench's fine sweep the gap runs from -0.29 to +0.25 ps at the estimated loads and from +0.26 to +1.27 ps at doubled loads. The paths from the taps to the arbiters hardly move, because the input routes and the fan-out routes grow alike on both sides (path offset 0.071 and 0.078 ps in the arbiter bench).

The detector gain falls for the same reason, from 1.75 to 1.0 counts/ps, and one fine unit moves the count by 1.05 and 1.04 in the loop bench. The zero count stays within 3 to 13, because the ladder widens around its own centre.

The sampling margin is set by the latest decision of an arbiter near balance in calibration, which also slows with the output loads. The margin to the input fall shrinks by 8 ps because the sampling edge comes later. About 3.9 ps of that is the heavier ck_smp (development run s15_wire_sens, described below), and the rest the slower rise of fan_a, which clocks the sampling clock.

The line sees the bank only through the input routes on tap0 and tap4 and the muxes' input gates, because the fan-out loads lie behind the muxes. The doubled input routes lengthen the line by about 1.2 ps at every code, so the least overlap moves from 0.471 to 0.469 steps, and the tuning-curve plot in the datasheet shows the overlap of every pair of codes at both loads.

The phase spacing moves with the input routes alone. At doubled loads tap0 and tap4 carry 1.0 fF of route against 0.5 fF on taps 1 to 3, and each fF on a tap delays it by about 2.6 ps at tt. The later ph0 lengthens the mean spacing from ph270 to ph0 from -0.14 to +1.36 ps and shortens the one from ph0 to ph90 from +0.55 to -0.10 ps, and the worst pair (ph180 to ph270) grows from 8.21 to 8.59 ps. Both figures miss the specification's 5 ps, at the estimated loads too, through the mismatch of the line and phase buffers.

Note that the loop bench at doubled loads misses the model agreement row, with 24.1% against at most 20% (8.1% at the estimated loads). See the failure note on the model agreement with doubled bank loads. Only the static error is a row of the doubled-load study.

On the offset ladder with outer steps of 0.14 fF, the sign-off run of commit b3b8310 reads a static error of 0.21 ps at doubled loads against 0.60 ps at the estimated loads, a phase spacing error of 3.09 ps and a least coarse overlap of 0.37 steps. One fine unit moves the count by 0.97 at doubled loads against 1.17 in the loop bench, and the model then settles 58 updates after the loop bench's phase step against 40, and the model agreement reads 0% at both loads.

What a layout must hold
-----------------------

You can compare a drawn bank with the schematic through the capacitances below, taken from its extracted netlist at cap_scale 1. The sensitivities come from development run s15_wire_sens (single cells of commit e2b1d35 driven by ideal 32 ps ramps, schematic), and the headroom from the arbiter and loop runs above.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Reason
   * - fan_b less fan_a
     - -1.1 to +0.5 fF
     - The mux output moves 3.1 ps a fF at tt (5.2 at ss, 1.8 at ff). A heavier fan_b raises every threshold, and the fixed seed's count at tt falls below 3 after at least 1.5 ps. A heavier fan_a lowers them, and the count passes 13 after at least 3.5 ps.
   * - tap4 route less tap0 route
     - within 0.05 fF either way
     - A route on one tap moves the skew at the arbiters by 2.3 ps a fF at tt (3.5 at ss, 1.4 at ff). It acts in tracking alone, so calibration cannot see it, and the mux pairs already take 0.36 of the 0.5 ps that the project allows this offset at tt.
   * - Each input route less the stubs on taps 1 to 3
     - within 0.1 fF
     - A tap moves 2.6 ps a fF at tt (4.5 at ss, 1.6 at ff), and its phase moves with it, so 0.1 fF takes 0.26 ps at tt of the specification's 5 ps for phase spacing.
   * - q less qb, the same in every arbiter
     - within 0.1 fF
     - 0.1 fF on q moves every threshold by 1.4 ps at tt (1.8 at ss, 1.2 at ff), and the fixed seed's count at tt has at least 1.5 ps of room.
   * - q, qb, stack_a and stack_b
     - at most 0.3 fF each
     - With every bank route doubled, which puts these at 0.3 fF, the margin to decision is 14.9 ps at tt against at least 10 ps.
   * - ck_smp
     - about 38 fF at tt
     - The sampling edge moves 1.55 ps a fF at tt (2.5 at ss, 0.97 at ff) toward the input fall, which is 65.8 ps away at tt against at least 10 ps. A lighter ck_smp moves the edge toward the latest decision instead. The margins at ss and ff were not run on these circuits.

A difference between q and qb that varies from arbiter to arbiter adds to the threshold spread. Keep it well under the ladder's middle step of 0.035 fF, so that the ladder keeps its order.

The layout fault
----------------

The planted fault tests/faults/arbiter_q_route.patch stands for a slip in the bank's routes. The route load of each arbiter's q is connected to the side-a stack node instead of q, so q loses 0.15 fF and stack_a gains it. Every arbiter then favours input a and every threshold rises. On the offset ladder with outer steps of 0.14 fF the fixed seed's count falls only to 5, so the fault entry in signoff/dll.toml expects the zero_point_spread row to fail, which it does at tt and ff. The figures come from the planted-fault runs of the sign-off run of commit b3b8310 (schematic), and those without the slip from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Zero count, every rate
     - Ladder centre from the calibration point
     - Outside 3 to 13, worst rate
   * - tt
     - 5 (7 without the slip)
     - -3.16 ps (-0.53 ps)
     - 0.66% (0.009%)
   * - ss
     - 5 (7)
     - -4.66 ps (-0.84 ps)
     - 0.16% (0.000%)
   * - ff
     - 5 (7)
     - -2.09 ps (-0.11 ps)
     - 1.34% (0.026%)

At ss the slip moves the centre furthest, but the ladder's steps are widest there in time, so the share stays under 0.3% and the catch rests on tt and ff. On the earlier ladder, with 0.035 fF steps throughout, the same slip took the fixed seed's count to 2 at tt and ff and the zero_point row caught it (runs s15_fault_tt and s15_fault_ff on commit e2b1d35). See the failure note on the layout fault on a fan-out route for the range of slips that the arbiter bench can read as a count out of range.
