Tap load of the shared-stage mux
================================

Every tap of the line carries two mux inputs (the detector's on tap0 and tap4, dummies on tap1 to tap3). The old mux put one 3-fin inverter gate on each input. The shared-stage mux puts two pass gates on each input, one of them open into a stage and its 0.15 fF net, and that loads every tap more. In the mux-pair deck the cell that drives tap0 slowed against the old mux as follows (development runs, anchor seed, schematic).

.. list-table::
   :header-rows: 1

   * - Pass gates into the shared stage and the spare stage
     - tt
     - ss
   * - 2-fin RVT, no spare stage
     - +2.8 ps
     -
   * - 1-fin SLVT with spare stage
     - +3.4 ps
     -
   * - 2-fin SLVT with spare stage, shared diffusion
     - +4.2 ps
     - +5.8 ps
   * - 2-fin SLVT with spare stage
     - +6.1 ps
     -
   * - 4-fin SLVT with spare stage
     - +10.9 ps
     -

Each segment's second cell drives a tap, so the line grows by about four times that figure. The line bench at ss read a delay at the lowest code of 250.13 ps with a 1-fin shared-stage NMOS and 253.33 ps with the 3 fins that the mux keeps (build/c_line_ss), against 226.2 ps in the sign-off run of 464237e and at most 250 ps in the specification. The model bench at ss then stops, because the line at code 0 is longer than one period at 4.0 GHz, and the arbiter bench finds the 4.0 GHz lock code at coarse 0 and fine 0 to 2.

Against the present mux, a 6-fin stage NMOS slowed the cell that drives tap0 by 0.60 ps at tt and 0.69 ps at ss, and 3-fin NMOS pass gates without their PMOS sped it up by 0.52 and 0.79 ps (mux-pair decks at coarse 4, fine 14 at tt and coarse 0, fine 0 at ss, development runs, schematic). Neither is kept (see the failure notes on the zero count and on NMOS pass gates). On the coarse bank with binary carries the line bench at ss reads 259.01 ps at coarse 0, fine 0 under the 4.0 GHz clock and 254.26 ps for a single pulse (run build/m1_line_ss, schematic), against at most 250 ps.

Pass gates smaller than 2 SLVT fins miss the offset that calibration cannot see (see the failure note on pass-gate mismatch), and a mux without the spare stage leaves an offset that follows cal (see the failure note on tap loads that change with cal). The line's shortest delay at ss was brought down instead, by LVT rail pull-downs with every plate 5% larger, to 225.1 ps with the 3-fin stage NMOS (line bench run f_line_ss, schematic). The 6-fin stage NMOS that the mux then kept adds about 0.7 ps a tap at ss (see the failure note on code 0 with the shared-stage mux).
