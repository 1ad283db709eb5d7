Coarse carries off the step
===========================

The controller hands over between coarse codes with one STEP of fine units, so every carry of the coarse bank (the fine-0 delay of one code less that of the code below) has to match one coarse step. The line bench's carry spread is the largest distance of a carry from the mean coarse step, in the fine unit of the carry's code, against a project limit of 2 units. The bank of commit 4e9affc missed it at every corner, with carry 3 to 4 the worst.

.. list-table:: Line bench on the schematic netlists, commit 4e9affc (runs bank_before_tt, bank_before_ss and bank_before_ff)
   :header-rows: 1

   * - Corner
     - Carry spread
     - In the mean unit
     - Carries 7 to 8 and 11 to 12
   * - tt
     - 5.80 units at 3 to 4
     - 6.05 units
     - 1.9 and 2.2 units short
   * - ss
     - 5.57 units at 3 to 4
     - 5.93 units
     - 1.6 and 2.2 units short
   * - ff
     - 6.23 units at 3 to 4
     - 6.74 units
     - 2.2 and 2.4 units short

Cause
-----

A plate reaches its rail through the on-resistance of its switch, so a fast edge sees less of it than a slow one, and the more plate a switch fin carries, the more its step grows as the edges slow along the codes. Bits 0 and 1 held 0.59 and 0.54 fF of plate a fin, and bits 2, 3 and 4 held 0.98, 0.95 and 0.94 fF, because bit 2 had the 2-fin switch of bit 1. The upper bits therefore gained on the lower ones as the line grew. At ff the bit-2 carry was 6.2 units short at 3 to 4 and 0.8 units short at 27 to 28. A plate size sets a carry at one code only, so no trim of the plates could bring all four bit-2 carries onto the step.

The same growth makes the weights of single bits, taken at code 0, a poor guide to the carries. At ff the carry 15 to 16 built from them was 8.3 ps away from the measured one. Every trim below was therefore made on measured carries.

Attempts
--------

Each attempt ran the line on the bench's own single-pulse schedule for every coarse code at fine 0 in a development deck, at the corner's models, with ideal code sources feeding the code drivers of commit 4e9affc (runs c1_ff, c3_ff, c3_ss, c4_ff, c5_ff, c6_ff, c7_ff, c8_ff and c8t at each corner). The spreads after a trim come from a linear model of the plates fitted to those carries, in the mean fine unit.

.. list-table:: Development deck at ff, schematic
   :header-rows: 1

   * - Switch fins of bits 0 to 4
     - Code 0 (ps)
     - Carries
   * - 1, 2, 2, 4, 8 (commit 4e9affc)
     - 100.4
     - bit-2 carries 6.7 to 0.5 units short along the codes
   * - 1, 2, 4, 8, 16
     - 116.8
     - every bit on about 0.5 fF a fin, 1.3 units after a trim, but code 0 16% longer, which would put ss at an estimated 262 ps
   * - 1, 2, 4, 8, 4
     - 102.1
     - bit 4 on 1.9 fF a fin lengthened every carry above 16 by about 1.5 units, 1.9 units after a trim (2.1 at ss)
   * - 1, 2, 4, 4, 7
     - 101.4
     - bit 3 on 1.0 fF a fin, carry 23 to 24 6 units longer than carry 7 to 8
   * - 1, 2, 4, 4, 7 on nmos_lvt switches
     - 101.2
     - as on nmos_rvt
   * - 1, 2, 4, 6, 5
     - 101.1
     - 1.8 units (2.0 at tt, 2.8 at ss) before the last trim, and 1.9 to 2.1 units after it by the linear model

Fix
---

Bits 0 to 3 now hold 0.5 to 0.64 fF of plate a fin on 1, 2, 4 and 6 fins, so their steps grow alike along the codes. Bit 4 sets the 15 to 16 carry alone, and its 5 fins keep the bank at 18 switch fins a rail against 17 before, because every fin adds junction to code 0 and code 0 at ss has to stay near 230 ps. The plates were then trimmed on the measured carries at tt, ss and ff together. The code drivers of bits 2, 3 and 4 were resized to keep 10 switch fins a driver fin. Bit 4 now engages more slowly, which raises the handover hit at 15 to 16 (see the failure note on the handover hit).

The carry spread divides each carry by the fine unit measured at its own code, because a handover there takes STEP units of that code's fine bank. The fine unit at code 0 is about 5% smaller than at the middle codes, since the fine plates are filtered by their switches too, and the short carries at codes 0 to 2 are short in both.

.. list-table:: Line bench on the schematic netlists with the new bank (runs bank_after1_tt, bank_after1_ss and bank_after1_ff)
   :header-rows: 1

   * - Corner
     - Carry spread
     - In the mean unit
     - Code 0, running clock
     - Fine range
   * - tt
     - 1.06 units at 23 to 24
     - 1.75 units
     - 151.3 ps
     - 1.40 steps
   * - ss
     - 1.27 units at 23 to 24
     - 3.03 units at 16 to 17
     - 227.9 ps
     - 1.38 steps
   * - ff
     - 1.42 units at 23 to 24
     - 2.49 units at 23 to 24
     - 101.2 ps
     - 1.38 steps

The figures in the mean unit are worse than the development deck's because the bench's sweep measures each code at fine 0 just after the code below at full fine, so every fine-0 edge follows a release of 32 fine units, and the codes after a carry follow a coarse release as well. At ss the unit reads 1.23 ps at code 16 and 1.45 ps at code 17 against 1.37 ps around them. The carries of the development deck, which releases only at the carries, do not show that step. A sweep that settles the plates after each release would remove it, at about half again the sweep's CPU.

At the crossings the carries move away from the step again (make crossings on the circuits of commit acbcdb9, line bench, schematic): 3.10 units at ss and -40 C, 2.37 units at ss with passives 10% low and 4.47 units at ff with passives 10% high. The plates follow the passives' spread and the switch junctions follow the process, so the share of each plate that a slow edge sees through its switch moves with their ratio, and the trim that holds at the three sign-off corners does not hold there. The bank needs a trim against those crossings too, and they stay in the pending list.
