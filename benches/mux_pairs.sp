Mux pairs: offset that calibration cannot see, one pair a named seed
.include header.spice
.include cells.spice
.param arb_wire_scale=1
.include mux_pairs_stimulus.spice

* Supplies
* Both ramp from zero, as in the arbiter bench, because a DC operating point fails at ff and -40 C.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdd_det vdd_det 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* Clock sources, 100 ohm Thevenin
Rsrc_ref src_ref ck_in 100
Rsrc_tap4 src_tap4 ck_in4 100
Cw_ck_in ck_in vss {0.15e-15*cap_scale}
Cw_ck_in4 ck_in4 vss {0.15e-15*cap_scale}
Cw_cal cal vss {0.15e-15*cap_scale}

* Code drivers at the lock code
Xdrv c0 c1 c2 c3 c4
+ vss vss ft0 fc0 vss vss ft1 fc1 vss vss ft2 fc2 vss vss ft3 fc3
+ vss vss ft4 fc4 vss vss ft5 fc5 vss vss ft6 fc6 vss vss ft7 fc7
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss dll_code_drv

.include mux_pairs_instances.spice

.options method=trap klu
.tran 1.25p {t_stop} 0 1.25p

.control
set wr_singlescale
set wr_vecnames
run
WRITE_VECTORS
.endc

.end
