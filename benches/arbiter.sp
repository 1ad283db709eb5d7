Arbiter bench: stochastic detector on the real input path
.include header.spice
.include cells.spice
.include circuits/dll_detector.sp
.param arb_wire_scale=1 mm_line=0
.include arbiter_mismatch.spice
.include arbiter_stimulus.spice

* Supplies
* Both ramp from zero. A DC operating point fails at ff and -40 C, where a node between two off
* devices carries almost no current.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdd_det vdd_det 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* Clock sources, 100 ohm Thevenin
Rsrc_ref src_ref ck_in 100
Rsrc_tap4 src_tap4 ck_in4 100
Cw_ck_in ck_in vss {0.15e-15*cap_scale}
Cw_ck_in4 ck_in4 vss {0.15e-15*cap_scale}

* Code drivers between the code sources and the cells
* The cells here take fine units 4i+2 and 4i+3 alone, and the other driver inputs are held low. Each output
* carries four cells against the line's ten, which makes its code edges faster than in the line.
Xdrv c0 c1 c2 c3 c4
+ vss vss ft0 fc0 vss vss ft1 fc1 vss vss ft2 fc2 vss vss ft3 fc3
+ vss vss ft4 fc4 vss vss ft5 fc5 vss vss ft6 fc6 vss vss ft7 fc7
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss dll_code_drv

* Input edge path to tap0
Xinbuf_ref ck_in vdd ck_ref lin_t lin_c vdd vss dll_inbuf
Xlead_ref lin_t lin_c tap0_t tap0_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
Cw_lin_t lin_t vss {0.15e-15*cap_scale}
Cw_lin_c lin_c vss {0.15e-15*cap_scale}
Cw_ck_ref ck_ref vss {0.15e-15*cap_scale}

* Tap0 loads as in the line
Xnext_ref tap0_t tap0_c next0_t next0_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
Xbuf_ref tap0_t ph0 vdd vss dll_phase_buf
Cph0 ph0 vss {36e-15*cap_scale}
Cw_tap0_t tap0_t vss {0.15e-15*cap_scale}
Cw_tap0_c tap0_c vss {0.15e-15*cap_scale}
Cw_next0_t next0_t vss {0.15e-15*cap_scale}
Cw_next0_c next0_c vss {0.15e-15*cap_scale}

* Second path standing for tap4
Xinbuf_tap4 ck_in4 vdd ck_ref4 lin4_t lin4_c vdd vss dll_inbuf
Xlead_tap4 lin4_t lin4_c tap4_t tap4_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
Cw_lin4_t lin4_t vss {0.15e-15*cap_scale}
Cw_lin4_c lin4_c vss {0.15e-15*cap_scale}
Cw_ck_ref4 ck_ref4 vss {0.15e-15*cap_scale}

* Divider load on the second buffer
* Its ck_ref drives the line gate too, so an unloaded ck_ref4 made tap4 0.8 ps early.
Xdiv_tap4 ck_ref4 ck_div4 smp_en4 vdd vss dll_div8
Cw_ck_div4 ck_div4 vss {0.15e-15*cap_scale}
Cw_smp_en4 smp_en4 vss {0.15e-15*cap_scale}

* Tap4 loads as in the line
Xnext_tap4 tap4_t tap4_c next4_t next4_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
Xbuf_tap4 tap4_t ph360 vdd vss dll_phase_buf
Cph360 ph360 vss {36e-15*cap_scale}
Cw_tap4_t tap4_t vss {0.15e-15*cap_scale}
Cw_tap4_c tap4_c vss {0.15e-15*cap_scale}
Cw_next4_t next4_t vss {0.15e-15*cap_scale}
Cw_next4_c next4_c vss {0.15e-15*cap_scale}

* Divider on the reference clock
Xdiv ck_ref ck_div smp_en vdd vss dll_div8
Cw_ck_div ck_div vss {0.15e-15*cap_scale}
Cw_smp_en smp_en vss {0.15e-15*cap_scale}

* Detector on its own supply
Xdet tap0_t tap4_t cal smp_en
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vdd_det vss dll_detector
Cw_cal cal vss {0.15e-15*cap_scale}

* Keep only the vectors that the bench reads
.save v(xdet.fan_a) v(xdet.fan_b) v(xdet.ck_smp) v(xdet.arb_q0) v(xdet.arb_q1) v(xdet.arb_q2) v(xdet.arb_q3) v(xdet.arb_q4) v(xdet.arb_q5) v(xdet.arb_q6)
+ v(xdet.arb_q7) v(xdet.arb_q8) v(xdet.arb_q9) v(xdet.arb_q10) v(xdet.arb_q11) v(xdet.arb_q12) v(xdet.arb_q13) v(xdet.arb_q14) v(xdet.arb_q15) v(xdet.arb_qb0)
+ v(xdet.arb_qb1) v(xdet.arb_qb2) v(xdet.arb_qb3) v(xdet.arb_qb4) v(xdet.arb_qb5) v(xdet.arb_qb6) v(xdet.arb_qb7) v(xdet.arb_qb8) v(xdet.arb_qb9) v(xdet.arb_qb10)
+ v(xdet.arb_qb11) v(xdet.arb_qb12) v(xdet.arb_qb13) v(xdet.arb_qb14) v(xdet.arb_qb15) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4)
+ v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14)
+ v(pd15) v(smp_en) v(xdet.xsmp.ck_d) v(tap0_t) v(tap4_t) i(vdd_det)

* KLU gives the same edges as the default sparse solver within 0.0001 ps, a little faster
.options method=trap klu
* A largest step of 1.25 ps keeps 200 steps a 4.0 GHz cycle
.tran 1.25p {t_stop} 0 1.25p

.control
set wr_singlescale
set wr_vecnames
run
wrdata arbiter_waves.txt v(xdet.fan_a) v(xdet.fan_b) v(xdet.ck_smp)
+ v(xdet.arb_q0) v(xdet.arb_q1) v(xdet.arb_q2) v(xdet.arb_q3) v(xdet.arb_q4) v(xdet.arb_q5) v(xdet.arb_q6) v(xdet.arb_q7)
+ v(xdet.arb_q8) v(xdet.arb_q9) v(xdet.arb_q10) v(xdet.arb_q11) v(xdet.arb_q12) v(xdet.arb_q13) v(xdet.arb_q14) v(xdet.arb_q15)
+ v(xdet.arb_qb0) v(xdet.arb_qb1) v(xdet.arb_qb2) v(xdet.arb_qb3) v(xdet.arb_qb4) v(xdet.arb_qb5) v(xdet.arb_qb6) v(xdet.arb_qb7)
+ v(xdet.arb_qb8) v(xdet.arb_qb9) v(xdet.arb_qb10) v(xdet.arb_qb11) v(xdet.arb_qb12) v(xdet.arb_qb13) v(xdet.arb_qb14) v(xdet.arb_qb15)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(smp_en) v(xdet.xsmp.ck_d) v(tap0_t) v(tap4_t) i(vdd_det)
.endc

.end
