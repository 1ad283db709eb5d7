DLL divide-by-8 bench

* Corner, models and leaf cells from the run folder
.include HEADER_FILE
.include NETLIST_FILE

* Mismatch of one named seed, every block with its values in the top level
.include MISMATCH_FILE
.options method=trap klu

* Supplies
* Ramp from zero as in the arbiter bench, so that the divider starts from whatever state the ramp leaves.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0
Ven line_en 0 PWL(0 0 100p {vdd})

* Clock source, 100 ohm Thevenin, 20 ps edges
Vsrc ck_src 0 PULSE(0 {vdd} FIRST_EDGE 20p 20p HIGH_TIME PERIOD)
Rsrc ck_src ck_in 100
Cw_ck_in ck_in vss {0.15e-15*cap_scale}

* Input buffer
* Its line outputs carry wire loads alone, because ck_ref has its own driver.
Xinbuf ck_in line_en ck_ref lin_t lin_c vdd vss dll_inbuf
INBUF_PARAMETERS
Cw_lin_t lin_t vss {0.15e-15*cap_scale}
Cw_lin_c lin_c vss {0.15e-15*cap_scale}
Cw_ck_ref ck_ref vss {0.15e-15*cap_scale}

* Divider
Xdiv ck_ref ck_div smp_en vdd vss dll_div8
DIV_PARAMETERS
Cw_ck_div ck_div vss {0.15e-15*cap_scale}
Cw_smp_en smp_en vss {0.15e-15*cap_scale}

* Sampling clock as the smp_en load
* Its clock input stands for the mux A fan-out, a quarter period after the reference.
Vfan fan_src 0 PULSE(0 {vdd} FAN_EDGE 20p 20p HIGH_TIME PERIOD)
Rfan fan_src fan_a 100
Xsmp fan_a smp_en ck_smp vdd vss dll_smp_clk
SMP_PARAMETERS
Cw_fan_a fan_a vss {0.15e-15*cap_scale}
Cw_ck_smp ck_smp vss {2.5e-15*cap_scale}

* Controller clock bridge
a_ck [ %vd(ck_div vss) ] [ d_ck_div ] ck_sense
.model ck_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

.save v(ck_ref) v(ck_div) v(smp_en)
.tran MAX_STEP STOP_TIME 0 MAX_STEP

.control
set wr_singlescale
set wr_vecnames
run
wrdata WAVE_FILE v(ck_ref) v(ck_div) v(smp_en)
.endc

.end
