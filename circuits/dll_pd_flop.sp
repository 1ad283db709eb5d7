* Detector sample flop

.subckt dll_pd_flop d ck q vdd vss dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0

* Input stage, transparent while ck is low
* The clock device sits next to x, so that a falling d during the high phase cannot share charge into x.
Np_d in_p d vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ 1 fin, light load on the arbiter
Np_ck1 x ck in_p vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv2}
Nn_d x d vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv3} $ 1 fin, light load on the arbiter

* Precharged stage
Np_ck2 y ck vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv4}
Nn_x y x eval_y vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv5}
Nn_ck2 eval_y ck vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv6}

* Output stage
* The clock device sits next to z, so that the precharge of y cannot share charge out of z.
Np_y z y vdd vdd pmos_lvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7} $ LVT, its leakage holds z high between samples
Nn_ck3 z ck eval_z vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}
Nn_y eval_z y vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv9}

* Output inverter
Np_q q z vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv10} $ 1 fin for the bridge and route
Nn_q q z vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv11}

* Low-side keeper
* Holds z low through the seven cycles between samples. It returns to ground through Nn_y,
* which is off whenever y has been discharged, so it never fights a rising z.
Nn_keep z q eval_z vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv12}

* Wire loads
Cw_in_p in_p vss {0.15e-15*cap_scale}
Cw_x x vss {0.15e-15*cap_scale}
Cw_y y vss {0.15e-15*cap_scale}
Cw_eval_y eval_y vss {0.15e-15*cap_scale}
Cw_z z vss {0.15e-15*cap_scale}
Cw_eval_z eval_z vss {0.15e-15*cap_scale}

.ends dll_pd_flop
