* Detector input mux

.subckt dll_pd_mux in0 in1 sel out vdd vss dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0

* Input inverters
* Each data input sees only its own inverter, so its load is the same for either sel.
* The weak PMOS delays the output's fall, which keeps the arbiter inputs high past the sampling edge.
Np_in0 in0_b in0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ 1 fin, late fall
Nn_in0 in0_b in0 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv2} $ 2 fins, fast rise
Np_in1 in1_b in1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv3}
Nn_in1 in1_b in1 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv4}

* Select inverters
* Every pass gate is driven from an inverter on both gates, so that in0 and in1 see the same gate
* bounce. With one gate on sel itself, in1 led in0 by 0.6 to 0.8 ps, and the zero point carried
* that error into tracking.
Np_sel sel_b sel vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv5}
Nn_sel sel_b sel vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv6}
Np_sel2 sel_t sel_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7}
Nn_sel2 sel_t sel_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}

* Transmission gates
Nn_tg0 in0_b sel_b mid vss nmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv9} $ 3 fins into the driver gate
Np_tg0 in0_b sel_t mid vdd pmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv10}
Nn_tg1 in1_b sel_t mid vss nmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv11}
Np_tg1 in1_b sel_b mid vdd pmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv12}

* Output driver
* The pull-up is weak on purpose. Its slow rise turns the arbiters' threshold mismatch into a wider
* spread in time, which keeps one fine unit below 5 counts at every corner. The pull-down sits between
* two failures seen with a 3-fin pull-up: 12 fins lowered the switching point and lost the late fall,
* and 3 fins left the output above vss at ss and 4.0 GHz when the next rise came.
Np_out out mid vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 delvtrand={dv13} $ 4 fins, 35 ps rise at tt, 54 ps at ss
Nn_out out mid vss vss nmos_rvt nfin=8 l=20n asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 delvtrand={dv14} $ 8 fins, full swing before the next rise

* Wire loads
Cw_in0_b in0_b vss {0.15e-15*cap_scale}
Cw_in1_b in1_b vss {0.15e-15*cap_scale}
Cw_sel_b sel_b vss {0.15e-15*cap_scale}
Cw_sel_t sel_t vss {0.15e-15*cap_scale}
Cw_mid mid vss {0.15e-15*cap_scale}

.ends dll_pd_mux
