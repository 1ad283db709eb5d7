* DLL top level
.subckt dll_top ck_in ph0 ph90 ph180 ph270 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ line_en cal
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ ck_div vdd vss

* Input buffer and line gate
xinbuf ck_in line_en ck_ref lin_t lin_c vdd vss dll_inbuf

* Code drivers
xdrv c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss dll_code_drv

* Line, lead cell and phase buffers
xline lin_t lin_c tap0_t tap0_c tap4_t tap4_c ph0 ph90 ph180 ph270 cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss dll_line

* Detector
xdet tap0_t tap4_t cal smp_en
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vdd vss dll_detector

* Divider
xdiv ck_ref ck_div smp_en vdd vss dll_div8

* Top-level nets
cw_ck_ref ck_ref vss {0.15e-15*cap_scale}
cw_smp_en smp_en vss {0.15e-15*cap_scale}
cw_lin_t lin_t vss {0.15e-15*cap_scale}
cw_lin_c lin_c vss {0.15e-15*cap_scale}
cw_cal cal vss {0.15e-15*cap_scale}
.ends dll_top
