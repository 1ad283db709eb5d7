DLL delay line bench

* Corner, models and leaf cells from the run folder
.include HEADER_FILE
.include NETLIST_FILE
.include circuits/dll_line.sp
TEMPERATURE_CARD

.param arb_wire_scale=ARB_WIRE_SCALE mm_line=0
.options method=trap klu

* Supplies, the line on its own source for power
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Ven line_en 0 {vdd}

* Clock source, 100 ohm Thevenin
Rsrc ck_src ck_in 100

* Input buffer and line
xinbuf ck_in line_en ck_ref lin_t lin_c vdd 0 dll_inbuf
xline lin_t lin_c tap0_t tap0_c tap4_t tap4_c ph0 ph90 ph180 ph270 cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd_line 0 dll_line

* Code drivers, fed by the code sources as by the controller
xdrv c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd 0 dll_code_drv

* Split nets, as in the top level
Cw_lin_t lin_t 0 {0.15e-15*cap_scale}
Cw_lin_c lin_c 0 {0.15e-15*cap_scale}

* Reference clock load, the divider's input inverter
Cck_ref ck_ref 0 {0.3e-15*cap_scale}

* Phase loads, 20 fF route and four 4 fF lanes
Cph0 ph0 0 {36e-15*cap_scale}
Cph90 ph90 0 {36e-15*cap_scale}
Cph180 ph180 0 {36e-15*cap_scale}
Cph270 ph270 0 {36e-15*cap_scale}

* Detector muxes, wired as in the detector
xmux_a tap0_t tap4_t 0 fan_a vdd 0 dll_pd_mux
xmux_b tap4_t tap0_t 0 fan_b vdd 0 dll_pd_mux

* Fan-out stand-in, the detector's 2.5 fF bank route and 17 arbiter inputs of about 0.14 fF
Cfan_a fan_a 0 {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}
Cfan_b fan_b 0 {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}

* Clock and code sources
.include STIMULUS_FILE

* Keep only the vectors that the bench reads
.save v(lin_t) v(tap0_t) v(xline.tap1_t) v(xline.tap2_t) v(xline.tap3_t) v(tap4_t) i(vline)
+ v(ph0) v(ph90) v(ph180) v(ph270)

.tran 1p STOP_TIME 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata WAVE_FILE v(lin_t) v(tap0_t) v(xline.tap1_t) v(xline.tap2_t) v(xline.tap3_t) v(tap4_t) i(vline) v(ph0) v(ph90) v(ph180) v(ph270)
.endc

.end
