* DLL closed loop at 4.0 GHz
.include header.spice
.include cells.spice
* Mismatch of the fixed instance
.include mismatch.spice
.param arb_wire_scale=@ARB_WIRE_SCALE@
.param period=@PERIOD@
.include circuits/dll_line.sp
.include circuits/dll_detector.sp
.include circuits/dll_top.sp
.include circuits/dll_supply.sp
.include benches/ctrl_cosim.inc

* Supply behind the package
* Ramp it from zero, because the operating point of the dynamic flop nodes does not converge. A ramp of
* 100 ps rang the package and decap up to 1.2 V and kept them ringing for 3 ns; over 2 ns, about two
* periods of that resonance, the rail overshoots by 40 mV, rings by 12 mV at the release and by 3 mV at
* the first samples near 5 ns (ff, sign-off run of commit 11415f2).
vdd vdd 0 pwl(0 0 2n {vdd})
xsupply vdd 0 vdd_dll vss_dll dll_supply

* Forwarded clock, 20 ps edges through 100 ohm
vck ck_src 0 pulse(0 {vdd} @CLOCK_START@ 20p 20p {period/2-20p} {period})
rck ck_src ck_in 100

* DLL
xdll ck_in ph0 ph90 ph180 ph270 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ line_en cal
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ ck_div vdd_dll vss_dll dll_top

* Phase routes and lane loads
cph0 ph0 0 {36e-15*cap_scale}
cph90 ph90 0 {36e-15*cap_scale}
cph180 ph180 0 {36e-15*cap_scale}
cph270 ph270 0 {36e-15*cap_scale}

* Controller, track-only start from ctrl_preset.txt
* The line runs on the preset codes from the start, so its current is drawn through the ramp. Hand the
* controller its clock once most of the ring has died, so that its first samples see a settled line.
vrst rst_n 0 pwl(0 0 3.5n 0 3.51n {vdd})
xctrl ck_div rst_n
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ line_en cal locked a0 a1 a2 a3 a4 zcal vdd 0 dll_ctrl_cosim

* KLU ran the loop about 8% faster than the default sparse solver, with tap edges the same within 0.0001 ps
.options method=trap klu

* Keep only the vectors that the bench reads, which saves memory and a little time
.save v(xdll.tap0_t) v(xdll.tap4_t) v(ph0) v(ph90) v(ph180) v(ph270) v(ck_div) v(locked) v(zcal) v(line_en)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11)
+ v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26)
+ v(f27) v(f28) v(f29) v(f30) v(f31) i(vdd) v(vdd_dll) v(vss_dll)
* A largest step of 1.25 ps keeps 200 steps a 4.0 GHz cycle in the jitter window, and against 1 ps it moved
* the tap edges by 0.01 ps over a 14 ns run at tt
.tran 1.25p @STOP@ 0 1.25p

.control
run
let coarse = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)) / @VDD@
let fine = (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15) + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23) + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31)) / @VDD@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(xdll.tap0_t) v(xdll.tap4_t) v(ph0) v(ph90) v(ph180) v(ph270) v(ck_div) v(locked) v(zcal) v(line_en) coarse fine i(vdd) v(vdd_dll) v(vss_dll)
.endc
.end
