* Detector input mux

.subckt dll_pd_mux in0 in1 sel out vdd vss dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0
+ dv11=0 dv12=0 dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0

* Select inverters
* Both gates of every pass gate come from an inverter, so that in0 and in1 see the same gate bounce.
Np_sel sel_b sel vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ gates only
Nn_sel sel_b sel vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv2}
Np_sel2 sel_t sel_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv3}
Nn_sel2 sel_t sel_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv4}

* Pass gates into the shared stage
* Calibration and tracking differ only by which of these gates is open, so their mismatch is the
* offset that calibration cannot see. SLVT gives them the overdrive to keep it small at mid-rail.
* Junctions are half a fin's each, because each pair shares its diffusion on either side.
Nn_pass0 in0 sel_b mid vss nmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv5} $ 2 fins, under 0.5 ps uncalibrated at 3 sigma
Np_pass0 in0 sel_t mid vdd pmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv6} $ 2 fins, as the NMOS
Nn_pass1 in1 sel_t mid vss nmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7}
Np_pass1 in1 sel_b mid vdd pmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}

* Pass gates into the spare stage
* The input that is not selected drives a copy of the shared stage, so every input carries one open
* pass gate and one stage in either mode, and the taps keep their load when cal changes.
Nn_spare0 in0 sel_t spare vss nmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv9} $ as the pass gates
Np_spare0 in0 sel_b spare vdd pmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv10}
Nn_spare1 in1 sel_b spare vss nmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv11}
Np_spare1 in1 sel_t spare vdd pmos_slvt nfin=2 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv12}

* Shared input stage
* The weak PMOS delays the output's fall, which keeps the arbiter inputs high past the sampling edge.
Np_in mid_b mid vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv13} $ 1 fin, late fall
Nn_in mid_b mid vss vss nmos_slvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 delvtrand={dv14} $ 6 fins, its offset over the tap slope sets the skew between muxes

* Output driver
* The slow rise turns the arbiters' threshold mismatch into a wider spread in time, which keeps one
* fine unit below 5 counts at every corner.
Np_out out mid_b vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 delvtrand={dv15} $ 4 fins, slow rise
Nn_out out mid_b vss vss nmos_rvt nfin=8 l=20n asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 delvtrand={dv16} $ 8 fins, full swing before the next rise

* Spare stage
* The shared stage again, with the output driver's gates as its load
Np_spare_in spare_b spare vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv17} $ as the shared stage
Nn_spare_in spare_b spare vss vss nmos_slvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 delvtrand={dv18} $ as the shared stage
Np_spare_load vdd spare_b vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 delvtrand={dv19} $ gate load of the output driver
Nn_spare_load vss spare_b vss vss nmos_rvt nfin=8 l=20n asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 delvtrand={dv20}

* Wire loads
Cw_sel_b sel_b vss {0.15e-15*cap_scale}
Cw_sel_t sel_t vss {0.15e-15*cap_scale}
Cw_mid mid vss {0.15e-15*cap_scale}
Cw_mid_b mid_b vss {0.15e-15*cap_scale}
Cw_spare spare vss {0.15e-15*cap_scale}
Cw_spare_b spare_b vss {0.15e-15*cap_scale}

.ends dll_pd_mux
