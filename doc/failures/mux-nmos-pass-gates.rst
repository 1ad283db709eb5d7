NMOS pass gates in the shared-stage mux
=======================================

To take load off the taps, the pass gates into the shared stage and the spare stage were tried without their PMOS. The shared stage switches low on the rising edge, where the NMOS carries the edge alone, and its input then stops at about 0.6 V at tt. The table gives the change in the delay of the cell that drives tap0 against the present mux (90.44 ps from its source edge) and the offset that calibration cannot see over the 8 named seeds. The figures come from development runs of the mux-pair deck at the 4.0 GHz lock code at tt (coarse 4, fine 14, schematic).

.. list-table::
   :header-rows: 1

   * - Pass gates and spare gates
     - Tap0 delay change
     - Mean
     - Sigma
     - \|mean\| + 3 sigma
   * - 2-fin SLVT NMOS and PMOS (present mux)
     - 0
     - -0.027 ps
     - 0.102 ps
     - 0.335 ps
   * - 2-fin SLVT NMOS
     - -1.47 ps
     - +0.153 ps
     - 0.216 ps
     - 0.800 ps
   * - 3-fin SLVT NMOS
     - -0.52 ps
     - +0.080 ps
     - 0.111 ps
     - 0.413 ps
   * - 3-fin SLVT NMOS, select nodes balanced
     - -0.52 ps
     - +0.014 ps
     - 0.165 ps
     - 0.508 ps
   * - 4-fin SLVT NMOS
     - +0.38 ps
     - +0.051 ps
     - 0.067 ps
     - 0.253 ps

Without the PMOS the two select nodes no longer carry the same gates. sel_b also drives the second select inverter, and the tap edge that each open gate couples onto its select node then moves the two modes apart by a mean of +0.08 ps. A copy of the inverter's input on sel_t brought the mean to +0.014 ps. Removing devices also changes every later draw of a seed, so the sigma over 8 seeds moves with the draws as much as with the sizes (the two 3-fin rows differ by two balance devices).

The NMOS gates need about as much tap load as the full pass gates for the same offset, and the 3-fin gates leave no margin at tt, where ss reads about 30% higher. The mux keeps its 2-fin SLVT pass gates with both devices.
