DLL random-jitter budget, charge kicks on the input buffer, two line cells and a phase buffer

* Corner, models and leaf cells from the run folder
.include HEADER_FILE
.include NETLIST_FILE

.param arb_wire_scale=ARB_WIRE_SCALE
.options method=trap klu

* Supplies
* They ramp from zero as in the line bench, with every load in until the lock code follows.
Vdd vdd 0 pwl(0 0 50p {vdd})
Ven line_en 0 pwl(0 0 50p {vdd})

* Clock source, 100 ohm Thevenin, 20 ps edges
Vsrc ck_src 0 PULSE(0 {vdd} FIRST_EDGE 20p 20p HIGH_TIME PERIOD)
Rsrc ck_src ck_in 100
Cw_ck_in ck_in 0 {0.15e-15*cap_scale}

* Input buffer, flattened so that its inner nodes can be kicked
INBUF_DEVICES
Cw_lin_t lin_t 0 {0.15e-15*cap_scale}
Cw_lin_c lin_c 0 {0.15e-15*cap_scale}
Cck_ref ck_ref 0 {0.3e-15*cap_scale}

* Lead cell and the first two segments, wired as in the line
* Segment 1 and a dummy cell stand for the rest of the line, so tap2 carries what tap4 carries in the line.
xlead lin_t lin_c tap0_t tap0_c c0 c1 c2 c3 c4 f2 f6 f10 f14 f18 f22 f26 f30 f3 f7 f11 f15 f19 f23 f27 f31
+ vdd 0 dll_delay_cell
xa0 tap0_t tap0_c mid0_t mid0_c c0 c1 c2 c3 c4 f0 f4 f8 f12 f16 f20 f24 f28 f1 f5 f9 f13 f17 f21 f25 f29
+ vdd 0 dll_delay_cell
xb0 mid0_t mid0_c tap1_t tap1_c c0 c1 c2 c3 c4 f2 f6 f10 f14 f18 f22 f26 f30 f3 f7 f11 f15 f19 f23 f27 f31
+ vdd 0 dll_delay_cell
xa1 tap1_t tap1_c mid1_t mid1_c c0 c1 c2 c3 c4 f0 f4 f8 f12 f16 f20 f24 f28 f1 f5 f9 f13 f17 f21 f25 f29
+ vdd 0 dll_delay_cell
xb1 mid1_t mid1_c tap2_t tap2_c c0 c1 c2 c3 c4 f2 f6 f10 f14 f18 f22 f26 f30 f3 f7 f11 f15 f19 f23 f27 f31
+ vdd 0 dll_delay_cell
xdummy tap2_t tap2_c next_t next_c c0 c1 c2 c3 c4 f0 f4 f8 f12 f16 f20 f24 f28 f1 f5 f9 f13 f17 f21 f25 f29
+ vdd 0 dll_delay_cell

* Phase buffers, the one on tap1 flattened so that its inner nodes can be kicked
xbuf0 tap0_t ph0 vdd 0 dll_phase_buf
BUF1_DEVICES
xbuf2 tap2_t ph180 vdd 0 dll_phase_buf

* Phase loads, 20 fF route and four 4 fF lanes
Cph0 ph0 0 {36e-15*cap_scale}
Cph90 ph90 0 {36e-15*cap_scale}
Cph180 ph180 0 {36e-15*cap_scale}

* Detector muxes on tap0 and tap2, and a dummy mux on tap1, as in the line
xmux_a tap0_t tap2_t 0 fan_a vdd 0 dll_pd_mux
xmux_b tap2_t tap0_t 0 fan_b vdd 0 dll_pd_mux
xmux1 tap1_t tap1_t 0 mux1 vdd 0 dll_pd_mux
Cw_in0 tap0_t 0 {0.5e-15*cap_scale*arb_wire_scale}
Cw_in4 tap2_t 0 {0.5e-15*cap_scale*arb_wire_scale}
Cw_stub1 tap1_t 0 {0.5e-15*cap_scale}
Cw_mux1 mux1 0 {0.15e-15*cap_scale}
Cfan_a fan_a 0 {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}
Cfan_b fan_b 0 {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}

* Code lines, held at the lock code
* The code drivers are left out, because at lock their outputs sit at the rails.
CODE_SOURCES

* Charge kicks
KICK_SOURCES

.save SAVED
.tran MAX_STEP STOP_TIME 0 MAX_STEP

.control
set wr_singlescale
set wr_vecnames
run
wrdata WAVE_FILE SAVED
.endc

.end
