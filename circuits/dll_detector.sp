* Stochastic phase detector

.subckt dll_detector tap0_t tap4_t cal smp_en
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vdd vss

* Input muxes
Xmux_a tap0_t tap4_t vss fan_a vdd vss dll_pd_mux
+ dv1={mux_a_dv1} dv2={mux_a_dv2} dv3={mux_a_dv3} dv4={mux_a_dv4} dv5={mux_a_dv5} dv6={mux_a_dv6} dv7={mux_a_dv7} dv8={mux_a_dv8} dv9={mux_a_dv9} dv10={mux_a_dv10}
+ dv11={mux_a_dv11} dv12={mux_a_dv12} dv13={mux_a_dv13} dv14={mux_a_dv14} dv15={mux_a_dv15} dv16={mux_a_dv16} dv17={mux_a_dv17} dv18={mux_a_dv18} dv19={mux_a_dv19} dv20={mux_a_dv20}
Xmux_b tap4_t tap0_t cal fan_b vdd vss dll_pd_mux
+ dv1={mux_b_dv1} dv2={mux_b_dv2} dv3={mux_b_dv3} dv4={mux_b_dv4} dv5={mux_b_dv5} dv6={mux_b_dv6} dv7={mux_b_dv7} dv8={mux_b_dv8} dv9={mux_b_dv9} dv10={mux_b_dv10}
+ dv11={mux_b_dv11} dv12={mux_b_dv12} dv13={mux_b_dv13} dv14={mux_b_dv14} dv15={mux_b_dv15} dv16={mux_b_dv16} dv17={mux_b_dv17} dv18={mux_b_dv18} dv19={mux_b_dv19} dv20={mux_b_dv20}

* Arbiters
Xarb0 fan_a fan_b arb_q0 arb_qb0 vdd vss dll_arbiter
+ dv1={arb0_dv1} dv2={arb0_dv2} dv3={arb0_dv3} dv4={arb0_dv4} dv5={arb0_dv5} dv6={arb0_dv6} dv7={arb0_dv7} dv8={arb0_dv8} dv9={arb0_dv9} dv10={arb0_dv10}
Xarb1 fan_a fan_b arb_q1 arb_qb1 vdd vss dll_arbiter
+ dv1={arb1_dv1} dv2={arb1_dv2} dv3={arb1_dv3} dv4={arb1_dv4} dv5={arb1_dv5} dv6={arb1_dv6} dv7={arb1_dv7} dv8={arb1_dv8} dv9={arb1_dv9} dv10={arb1_dv10}
Xarb2 fan_a fan_b arb_q2 arb_qb2 vdd vss dll_arbiter
+ dv1={arb2_dv1} dv2={arb2_dv2} dv3={arb2_dv3} dv4={arb2_dv4} dv5={arb2_dv5} dv6={arb2_dv6} dv7={arb2_dv7} dv8={arb2_dv8} dv9={arb2_dv9} dv10={arb2_dv10}
Xarb3 fan_a fan_b arb_q3 arb_qb3 vdd vss dll_arbiter
+ dv1={arb3_dv1} dv2={arb3_dv2} dv3={arb3_dv3} dv4={arb3_dv4} dv5={arb3_dv5} dv6={arb3_dv6} dv7={arb3_dv7} dv8={arb3_dv8} dv9={arb3_dv9} dv10={arb3_dv10}
Xarb4 fan_a fan_b arb_q4 arb_qb4 vdd vss dll_arbiter
+ dv1={arb4_dv1} dv2={arb4_dv2} dv3={arb4_dv3} dv4={arb4_dv4} dv5={arb4_dv5} dv6={arb4_dv6} dv7={arb4_dv7} dv8={arb4_dv8} dv9={arb4_dv9} dv10={arb4_dv10}
Xarb5 fan_a fan_b arb_q5 arb_qb5 vdd vss dll_arbiter
+ dv1={arb5_dv1} dv2={arb5_dv2} dv3={arb5_dv3} dv4={arb5_dv4} dv5={arb5_dv5} dv6={arb5_dv6} dv7={arb5_dv7} dv8={arb5_dv8} dv9={arb5_dv9} dv10={arb5_dv10}
Xarb6 fan_a fan_b arb_q6 arb_qb6 vdd vss dll_arbiter
+ dv1={arb6_dv1} dv2={arb6_dv2} dv3={arb6_dv3} dv4={arb6_dv4} dv5={arb6_dv5} dv6={arb6_dv6} dv7={arb6_dv7} dv8={arb6_dv8} dv9={arb6_dv9} dv10={arb6_dv10}
Xarb7 fan_a fan_b arb_q7 arb_qb7 vdd vss dll_arbiter
+ dv1={arb7_dv1} dv2={arb7_dv2} dv3={arb7_dv3} dv4={arb7_dv4} dv5={arb7_dv5} dv6={arb7_dv6} dv7={arb7_dv7} dv8={arb7_dv8} dv9={arb7_dv9} dv10={arb7_dv10}
Xarb8 fan_a fan_b arb_q8 arb_qb8 vdd vss dll_arbiter
+ dv1={arb8_dv1} dv2={arb8_dv2} dv3={arb8_dv3} dv4={arb8_dv4} dv5={arb8_dv5} dv6={arb8_dv6} dv7={arb8_dv7} dv8={arb8_dv8} dv9={arb8_dv9} dv10={arb8_dv10}
Xarb9 fan_a fan_b arb_q9 arb_qb9 vdd vss dll_arbiter
+ dv1={arb9_dv1} dv2={arb9_dv2} dv3={arb9_dv3} dv4={arb9_dv4} dv5={arb9_dv5} dv6={arb9_dv6} dv7={arb9_dv7} dv8={arb9_dv8} dv9={arb9_dv9} dv10={arb9_dv10}
Xarb10 fan_a fan_b arb_q10 arb_qb10 vdd vss dll_arbiter
+ dv1={arb10_dv1} dv2={arb10_dv2} dv3={arb10_dv3} dv4={arb10_dv4} dv5={arb10_dv5} dv6={arb10_dv6} dv7={arb10_dv7} dv8={arb10_dv8} dv9={arb10_dv9} dv10={arb10_dv10}
Xarb11 fan_a fan_b arb_q11 arb_qb11 vdd vss dll_arbiter
+ dv1={arb11_dv1} dv2={arb11_dv2} dv3={arb11_dv3} dv4={arb11_dv4} dv5={arb11_dv5} dv6={arb11_dv6} dv7={arb11_dv7} dv8={arb11_dv8} dv9={arb11_dv9} dv10={arb11_dv10}
Xarb12 fan_a fan_b arb_q12 arb_qb12 vdd vss dll_arbiter
+ dv1={arb12_dv1} dv2={arb12_dv2} dv3={arb12_dv3} dv4={arb12_dv4} dv5={arb12_dv5} dv6={arb12_dv6} dv7={arb12_dv7} dv8={arb12_dv8} dv9={arb12_dv9} dv10={arb12_dv10}
Xarb13 fan_a fan_b arb_q13 arb_qb13 vdd vss dll_arbiter
+ dv1={arb13_dv1} dv2={arb13_dv2} dv3={arb13_dv3} dv4={arb13_dv4} dv5={arb13_dv5} dv6={arb13_dv6} dv7={arb13_dv7} dv8={arb13_dv8} dv9={arb13_dv9} dv10={arb13_dv10}
Xarb14 fan_a fan_b arb_q14 arb_qb14 vdd vss dll_arbiter
+ dv1={arb14_dv1} dv2={arb14_dv2} dv3={arb14_dv3} dv4={arb14_dv4} dv5={arb14_dv5} dv6={arb14_dv6} dv7={arb14_dv7} dv8={arb14_dv8} dv9={arb14_dv9} dv10={arb14_dv10}
Xarb15 fan_a fan_b arb_q15 arb_qb15 vdd vss dll_arbiter
+ dv1={arb15_dv1} dv2={arb15_dv2} dv3={arb15_dv3} dv4={arb15_dv4} dv5={arb15_dv5} dv6={arb15_dv6} dv7={arb15_dv7} dv8={arb15_dv8} dv9={arb15_dv9} dv10={arb15_dv10}

* Offset ladder
* Each arbiter carries a designed load on one latch output on top of the random spread of its threshold.
* A load on q favours input b and lowers the threshold, one on qb raises it, by about 14, 22 and 10 ps
* a fF at tt, ss and ff. The six middle loads step by 0.035 fF, which keeps the gain near lock. The ten
* outer ones step by 0.14 fF, so that a calibration count of 3 to 13 covers 3 sigma of the skew between
* mux A and mux B, which is widest at the 2.5 GHz lock code (1.4 ps at tt, 1.2 ps at ff), where a load
* moves a threshold least.
Coff0 arb_q0 vss {0.7875e-15*cap_scale} $ -10.9 ps at tt
Coff1 arb_q1 vss {0.6475e-15*cap_scale} $ -9.0 ps at tt
Coff2 arb_q2 vss {0.5075e-15*cap_scale} $ -7.1 ps at tt
Coff3 arb_q3 vss {0.3675e-15*cap_scale} $ -5.1 ps at tt
Coff4 arb_q4 vss {0.2275e-15*cap_scale} $ -3.2 ps at tt
Coff5 arb_q5 vss {0.0875e-15*cap_scale} $ -1.2 ps at tt
Coff6 arb_q6 vss {0.0525e-15*cap_scale} $ -0.7 ps at tt
Coff7 arb_q7 vss {0.0175e-15*cap_scale} $ -0.2 ps at tt
Coff8 arb_qb8 vss {0.0175e-15*cap_scale} $ +0.2 ps at tt
Coff9 arb_qb9 vss {0.0525e-15*cap_scale} $ +0.7 ps at tt
Coff10 arb_qb10 vss {0.0875e-15*cap_scale} $ +1.2 ps at tt
Coff11 arb_qb11 vss {0.2275e-15*cap_scale} $ +3.2 ps at tt
Coff12 arb_qb12 vss {0.3675e-15*cap_scale} $ +5.1 ps at tt
Coff13 arb_qb13 vss {0.5075e-15*cap_scale} $ +7.1 ps at tt
Coff14 arb_qb14 vss {0.6475e-15*cap_scale} $ +9.0 ps at tt
Coff15 arb_qb15 vss {0.7875e-15*cap_scale} $ +10.9 ps at tt

* Sample flops
Xflop0 arb_q0 ck_smp pd0 vdd vss dll_pd_flop
+ dv1={flop0_dv1} dv2={flop0_dv2} dv3={flop0_dv3} dv4={flop0_dv4} dv5={flop0_dv5} dv6={flop0_dv6} dv7={flop0_dv7} dv8={flop0_dv8} dv9={flop0_dv9} dv10={flop0_dv10} dv11={flop0_dv11} dv12={flop0_dv12}
Xflop1 arb_q1 ck_smp pd1 vdd vss dll_pd_flop
+ dv1={flop1_dv1} dv2={flop1_dv2} dv3={flop1_dv3} dv4={flop1_dv4} dv5={flop1_dv5} dv6={flop1_dv6} dv7={flop1_dv7} dv8={flop1_dv8} dv9={flop1_dv9} dv10={flop1_dv10} dv11={flop1_dv11} dv12={flop1_dv12}
Xflop2 arb_q2 ck_smp pd2 vdd vss dll_pd_flop
+ dv1={flop2_dv1} dv2={flop2_dv2} dv3={flop2_dv3} dv4={flop2_dv4} dv5={flop2_dv5} dv6={flop2_dv6} dv7={flop2_dv7} dv8={flop2_dv8} dv9={flop2_dv9} dv10={flop2_dv10} dv11={flop2_dv11} dv12={flop2_dv12}
Xflop3 arb_q3 ck_smp pd3 vdd vss dll_pd_flop
+ dv1={flop3_dv1} dv2={flop3_dv2} dv3={flop3_dv3} dv4={flop3_dv4} dv5={flop3_dv5} dv6={flop3_dv6} dv7={flop3_dv7} dv8={flop3_dv8} dv9={flop3_dv9} dv10={flop3_dv10} dv11={flop3_dv11} dv12={flop3_dv12}
Xflop4 arb_q4 ck_smp pd4 vdd vss dll_pd_flop
+ dv1={flop4_dv1} dv2={flop4_dv2} dv3={flop4_dv3} dv4={flop4_dv4} dv5={flop4_dv5} dv6={flop4_dv6} dv7={flop4_dv7} dv8={flop4_dv8} dv9={flop4_dv9} dv10={flop4_dv10} dv11={flop4_dv11} dv12={flop4_dv12}
Xflop5 arb_q5 ck_smp pd5 vdd vss dll_pd_flop
+ dv1={flop5_dv1} dv2={flop5_dv2} dv3={flop5_dv3} dv4={flop5_dv4} dv5={flop5_dv5} dv6={flop5_dv6} dv7={flop5_dv7} dv8={flop5_dv8} dv9={flop5_dv9} dv10={flop5_dv10} dv11={flop5_dv11} dv12={flop5_dv12}
Xflop6 arb_q6 ck_smp pd6 vdd vss dll_pd_flop
+ dv1={flop6_dv1} dv2={flop6_dv2} dv3={flop6_dv3} dv4={flop6_dv4} dv5={flop6_dv5} dv6={flop6_dv6} dv7={flop6_dv7} dv8={flop6_dv8} dv9={flop6_dv9} dv10={flop6_dv10} dv11={flop6_dv11} dv12={flop6_dv12}
Xflop7 arb_q7 ck_smp pd7 vdd vss dll_pd_flop
+ dv1={flop7_dv1} dv2={flop7_dv2} dv3={flop7_dv3} dv4={flop7_dv4} dv5={flop7_dv5} dv6={flop7_dv6} dv7={flop7_dv7} dv8={flop7_dv8} dv9={flop7_dv9} dv10={flop7_dv10} dv11={flop7_dv11} dv12={flop7_dv12}
Xflop8 arb_q8 ck_smp pd8 vdd vss dll_pd_flop
+ dv1={flop8_dv1} dv2={flop8_dv2} dv3={flop8_dv3} dv4={flop8_dv4} dv5={flop8_dv5} dv6={flop8_dv6} dv7={flop8_dv7} dv8={flop8_dv8} dv9={flop8_dv9} dv10={flop8_dv10} dv11={flop8_dv11} dv12={flop8_dv12}
Xflop9 arb_q9 ck_smp pd9 vdd vss dll_pd_flop
+ dv1={flop9_dv1} dv2={flop9_dv2} dv3={flop9_dv3} dv4={flop9_dv4} dv5={flop9_dv5} dv6={flop9_dv6} dv7={flop9_dv7} dv8={flop9_dv8} dv9={flop9_dv9} dv10={flop9_dv10} dv11={flop9_dv11} dv12={flop9_dv12}
Xflop10 arb_q10 ck_smp pd10 vdd vss dll_pd_flop
+ dv1={flop10_dv1} dv2={flop10_dv2} dv3={flop10_dv3} dv4={flop10_dv4} dv5={flop10_dv5} dv6={flop10_dv6} dv7={flop10_dv7} dv8={flop10_dv8} dv9={flop10_dv9} dv10={flop10_dv10} dv11={flop10_dv11} dv12={flop10_dv12}
Xflop11 arb_q11 ck_smp pd11 vdd vss dll_pd_flop
+ dv1={flop11_dv1} dv2={flop11_dv2} dv3={flop11_dv3} dv4={flop11_dv4} dv5={flop11_dv5} dv6={flop11_dv6} dv7={flop11_dv7} dv8={flop11_dv8} dv9={flop11_dv9} dv10={flop11_dv10} dv11={flop11_dv11} dv12={flop11_dv12}
Xflop12 arb_q12 ck_smp pd12 vdd vss dll_pd_flop
+ dv1={flop12_dv1} dv2={flop12_dv2} dv3={flop12_dv3} dv4={flop12_dv4} dv5={flop12_dv5} dv6={flop12_dv6} dv7={flop12_dv7} dv8={flop12_dv8} dv9={flop12_dv9} dv10={flop12_dv10} dv11={flop12_dv11} dv12={flop12_dv12}
Xflop13 arb_q13 ck_smp pd13 vdd vss dll_pd_flop
+ dv1={flop13_dv1} dv2={flop13_dv2} dv3={flop13_dv3} dv4={flop13_dv4} dv5={flop13_dv5} dv6={flop13_dv6} dv7={flop13_dv7} dv8={flop13_dv8} dv9={flop13_dv9} dv10={flop13_dv10} dv11={flop13_dv11} dv12={flop13_dv12}
Xflop14 arb_q14 ck_smp pd14 vdd vss dll_pd_flop
+ dv1={flop14_dv1} dv2={flop14_dv2} dv3={flop14_dv3} dv4={flop14_dv4} dv5={flop14_dv5} dv6={flop14_dv6} dv7={flop14_dv7} dv8={flop14_dv8} dv9={flop14_dv9} dv10={flop14_dv10} dv11={flop14_dv11} dv12={flop14_dv12}
Xflop15 arb_q15 ck_smp pd15 vdd vss dll_pd_flop
+ dv1={flop15_dv1} dv2={flop15_dv2} dv3={flop15_dv3} dv4={flop15_dv4} dv5={flop15_dv5} dv6={flop15_dv6} dv7={flop15_dv7} dv8={flop15_dv8} dv9={flop15_dv9} dv10={flop15_dv10} dv11={flop15_dv11} dv12={flop15_dv12}

* Sampling clock from the mux A fan-out
Xsmp fan_a smp_en ck_smp vdd vss dll_smp_clk
+ dv1={smp_dv1} dv2={smp_dv2} dv3={smp_dv3} dv4={smp_dv4} dv5={smp_dv5} dv6={smp_dv6} dv7={smp_dv7} dv8={smp_dv8} dv9={smp_dv9} dv10={smp_dv10} dv11={smp_dv11} dv12={smp_dv12}
+ dv13={smp_dv13} dv14={smp_dv14} dv15={smp_dv15} dv16={smp_dv16} dv17={smp_dv17} dv18={smp_dv18} dv19={smp_dv19} dv20={smp_dv20} dv21={smp_dv21} dv22={smp_dv22} dv23={smp_dv23} dv24={smp_dv24}
+ dv25={smp_dv25} dv26={smp_dv26} dv27={smp_dv27} dv28={smp_dv28} dv29={smp_dv29} dv30={smp_dv30} dv31={smp_dv31} dv32={smp_dv32} dv33={smp_dv33} dv34={smp_dv34}

* Balance for the sampling clock input
* Its b input loads fan_b as the sampling clock's input inverter loads fan_a.
Xarb_dummy vss fan_b dummy_q dummy_qb vdd vss dll_arbiter
+ dv1={arb_dummy_dv1} dv2={arb_dummy_dv2} dv3={arb_dummy_dv3} dv4={arb_dummy_dv4} dv5={arb_dummy_dv5} dv6={arb_dummy_dv6} dv7={arb_dummy_dv7} dv8={arb_dummy_dv8} dv9={arb_dummy_dv9} dv10={arb_dummy_dv10}

* Bank routes
* The line is folded so that tap0 and tap4 end beside the muxes, 2.5 um of route each at 0.2 fF/um.
* The line carries an equal stub on taps 1 to 3.
Cw_in0 tap0_t vss {0.5e-15*cap_scale*arb_wire_scale}
Cw_in4 tap4_t vss {0.5e-15*cap_scale*arb_wire_scale}

* Estimate for each long net: 16 rows of 0.27 um plus a 0.5 um stub a row, 12.5 um at 0.2 fF/um.
Cw_fan_a fan_a vss {2.5e-15*cap_scale*arb_wire_scale}
Cw_fan_b fan_b vss {2.5e-15*cap_scale*arb_wire_scale}
Cw_ck_smp ck_smp vss {2.5e-15*cap_scale*arb_wire_scale}

* Sample outputs
Cw_pd0 pd0 vss {0.15e-15*cap_scale}
Cw_pd1 pd1 vss {0.15e-15*cap_scale}
Cw_pd2 pd2 vss {0.15e-15*cap_scale}
Cw_pd3 pd3 vss {0.15e-15*cap_scale}
Cw_pd4 pd4 vss {0.15e-15*cap_scale}
Cw_pd5 pd5 vss {0.15e-15*cap_scale}
Cw_pd6 pd6 vss {0.15e-15*cap_scale}
Cw_pd7 pd7 vss {0.15e-15*cap_scale}
Cw_pd8 pd8 vss {0.15e-15*cap_scale}
Cw_pd9 pd9 vss {0.15e-15*cap_scale}
Cw_pd10 pd10 vss {0.15e-15*cap_scale}
Cw_pd11 pd11 vss {0.15e-15*cap_scale}
Cw_pd12 pd12 vss {0.15e-15*cap_scale}
Cw_pd13 pd13 vss {0.15e-15*cap_scale}
Cw_pd14 pd14 vss {0.15e-15*cap_scale}
Cw_pd15 pd15 vss {0.15e-15*cap_scale}

.ends dll_detector
