Phase hit of a coarse handover
==============================

The line bench used to run a coarse handover at the 4.0 GHz search code under a running clock. Coarse goes up one while fine drops by the coarse step in units, then back, twice, and each switch lands a quarter period later in the clock than the one before. The steady phase after a switch moves by less than 0.8 ps, but the edges in flight at the switch are hit. The worst move of ph0 to ph270 was 0.86 ps at tt (6/31 to 7/10, which only adds bit 0), 5.68 ps at ss (1/31 to 2/10) and 6.10 ps at ff (15/31 to 16/10, which releases bits 0 to 3 and engages bit 4), against 2.5 ps. That limit is the deterministic-jitter budget's 1.0 ps for code changes on edges in flight plus its 1.5 ps left unallocated.

Cause
-----

The line bench's running-clock decks at ss and ff, with the netlists and stimulus that give the figures above, were rerun with the switch gates, the rails and the bank plates of every segment saved. The hit comes from loads that change while their own rail is high.

A released plate rides its rail. Once settled it swings between about -0.2 V and +0.45 V at both corners, because the open switch conducts backwards when the plate goes about 0.2 V below vss. Engaging a load whose rail is high pulls its plate from +0.45 V to vss at the speed of the gate edge, and that step couples straight into the rail. At ff, bit 4 was engaged while the complement rail of segment 3's first cell was high. That rail fell from 0.73 V to 0.38 V within 10 ps of the gate's half swing, and the rising edge in flight crossed the two cells of segment 3 14.9 ps and 11.0 ps early (tap4, which feeds the detector and is not judged, 24.5 ps early).

Releasing a load while its rail is high leaves its plate at vss, so the rail's next fall drives the plate below vss, where it clamps and loads that fall. At ff, in the handover that sets the figure, the bit 0 plate of the complement rail of segment 1's first cell fell to -0.36 V during that rail's fall. The fall stalled near 0.48 V while the plate clamped, the cell took 3.6 ps longer, and ph270 moved by +6.1 ps. At ss, in the handover back to 1/31, bit 0 and 21 fine units were engaged while the first cell's complement rail was high and about to fall. The edge that entered the line 20 ps after the code sources moved crossed that cell 3.7 ps early and reached ph270 5.7 ps early.

The size of the hit follows the capacitance that a handover engages and releases on high rails, and the phase of the clock at the switch. The tt handover engages bit 0 alone, which is why it stays under 1 ps there.

The skew between the code lines is not the cause. At ss the coarse gates reach half swing 41 to 49 ps after the code sources start and the fine gates 59 to 64 ps after, at ff 19 to 27 ps and 29 to 30 ps. With the fine sources moved 15 ps earlier at ss and 5 ps earlier at ff, so that both kinds of line reach half swing together, the hit was 5.33 ps at ss and 5.86 ps at ff. An earlier trial of 2-fin fine output stages at ss did not lower the worst hit either.

Attempts
--------

Each attempt was made in the netlist of the bench's running-clock deck, run with the stimulus of the last sign-off run, and judged by the bench's own rule (ph0 to ph270 against the two edges before each switch). That rule gives 5.68 ps at ss and 6.10 ps at ff on the unchanged line.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss
     - ff
   * - Fine lines aligned with the coarse lines, standing in for faster fine drivers
     - 5.33 ps
     - 5.86 ps
   * - Slower switch gates, a resistor after each driver for a 50 ps time constant on its line (0.07 fF a switch fin and 2 fF of route)
     - not run
     - 11.96 ps
   * - The same for a 150 ps time constant
     - not run
     - 14.50 ps
   * - Coarse switch gates retimed to their own rail, through a 1-fin transmission gate that is open only while that rail is low
     - 8.53 ps
     - 12.35 ps
   * - Every switch gate retimed the same way
     - 10.49 ps
     - not finished

Slower gates spread the charge over several edges, but the banks going in and out no longer track during the slow edges, and the line ran up to 14.5 ps long for several edges. Retiming only the coarse gates lets fine move up to half a period before coarse, and the hits grew at both corners. Retiming every gate failed at ss as well. A transmission gate opens on its own rail's fall, so it switches the loads while the next cell is in transition, which is the likely reason, but it was not traced. That version also hangs 26 gate fins on every rail, where code 0 at ss has 24 ps left under its limit, and adds 520 devices to the line. Each retimed gate node also carried a 1 GOhm resistor to its code line, because the ff operating point failed without it. The every-gate run at ff was stopped before it finished and was not repeated.

No attempt was kept, and the line is unchanged. The row stays open. A repair has to keep the loads of a rail from changing while that rail is high, in step for coarse and fine, or take the coarse step in a way that switches no loads, for example by tap selection. Changing fine before coarse in the controller would not help, because the skew is not the cause, and a handover kept out of the lock window still hits the edges when it happens.

Heaviest carries
----------------

The search code's carry releases little at tt, and tap4, which feeds the detector, was not judged. The line bench now hands over at carries 7 to 8 and 15 to 16, which release bits 0 to 2 and 0 to 3, up and back at four clock phases each, in one running-clock run. Each carry runs at 4.0 GHz, or slower where a half period would be shorter than three cell delays (15 to 16 at tt and ss, 7 to 8 at ss), and ph0 to ph270 and tap4 are judged against the two edges before each switch. The worst hit is on tap4 at 15 to 16 up, with the switch on a source rise, at every corner.

.. list-table:: Worst hit, schematic
   :header-rows: 1

   * - Line
     - tt
     - ss
     - ff
   * - Commit 4e9affc, the bench's new running-clock run in a development deck (runs hold_old_tt, hold_old_ss and hold_old_ff)
     - 52.1 ps
     - 72.3 ps
     - 23.3 ps
   * - Coarse bank with bit 4 on 5 fins, line bench (runs bank_after1_tt, bank_after1_ss and bank_after1_ff)
     - 68.0 ps
     - 100.3 ps
     - 28.7 ps

At ss the edge that was crossing segment 3 when bits 0 to 3 and 21 fine units were released and bit 4 engaged reached tap3 36 ps early and tap4 101 ps early. The released loads leave at once, while bit 4 engages only as its gate rises and its plate charges through the switch, so for a while the segment carries neither. Bit 4's plate now sits on 5 fins against 8 (see the failure note on the coarse carries), which slows its engagement and raises the hit by about 30% at tt, 39% at ss and 23% at ff. A repair has to engage before it releases, or switch no loads at all, as above.

The handovers take 24 to 42 ns of simulated time at a 1 ps step, so the running-clock run costs 456, 537 and 701 s of ngspice CPU at ff, tt and ss, against 162, 173 and 124 s for the single handover before.
