* DLL divide-by-8 counter

.subckt dll_div8 ck ck_div smp_en vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0 dv35=0 dv36=0
+ dv37=0 dv38=0 dv39=0 dv40=0 dv41=0 dv42=0 dv43=0 dv44=0 dv45=0 dv46=0 dv47=0 dv48=0
+ dv49=0 dv50=0 dv51=0 dv52=0 dv53=0 dv54=0 dv55=0 dv56=0 dv57=0 dv58=0 dv59=0 dv60=0
+ dv61=0 dv62=0 dv63=0 dv64=0 dv65=0 dv66=0 dv67=0 dv68=0

* Clock buffer
* The operating point needs ck low at time zero. With clk high the precharged nodes float
* and ngspice finds no solution.
Np_ck1 ck_b ck vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ 1 fin, light load on ck_ref
Nn_ck1 ck_b ck vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv2}
Np_ck2 clk ck_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv3} $ 2 fins for the clock gates of four flops
Nn_ck2 clk ck_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv4}

* Flop 0 with OAI21 input
* The OAI21 term folds all eight unused states into the count within five clocks.
Np_f0a f0_p1 q1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv5} $ minimum, the pull-up has a whole clock phase
Np_f0b f0_p2 q2 f0_p1 vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv6}
Np_f0c f0_p2 q3_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7}
Np_f0d f0_x clk f0_p2 vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}
Nn_f0a f0_x q1 f0_n0 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv9}
Nn_f0b f0_x q2 f0_n0 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv10}
Nn_f0d f0_n0 q3_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv11}
Np_f0y f0_y clk vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv12} $ minimum TSPC stages
Nn_f0y f0_y f0_x f0_n1 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv13}
Nn_f0c f0_n1 clk vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv14}
Np_f0q q0 f0_y vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv15}
Nn_f0q q0 clk f0_n2 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv16}
Nn_f0z f0_n2 f0_y vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv17}
Np_f0i q0_b q0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv18}
Nn_f0i q0_b q0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv19}
Np_f0k q0 q0_b vdd vdd pmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv20} $ long keeper, weaker than stage 3
Nn_f0k q0 q0_b vss vss nmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv21}

* Flop 1
Np_f1a f1_p1 q0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv22}
Np_f1d f1_x clk f1_p1 vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv23}
Nn_f1a f1_x q0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv24}
Np_f1y f1_y clk vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv25}
Nn_f1y f1_y f1_x f1_n1 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv26}
Nn_f1c f1_n1 clk vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv27}
Np_f1q q1 f1_y vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv28}
Nn_f1q q1 clk f1_n2 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv29}
Nn_f1z f1_n2 f1_y vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv30}
Np_f1i q1_b q1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv31}
Nn_f1i q1_b q1 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv32}
Np_f1k q1 q1_b vdd vdd pmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv33}
Nn_f1k q1 q1_b vss vss nmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv34}

* Flop 2
Np_f2a f2_p1 q1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv35}
Np_f2d f2_x clk f2_p1 vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv36}
Nn_f2a f2_x q1 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv37}
Np_f2y f2_y clk vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv38}
Nn_f2y f2_y f2_x f2_n1 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv39}
Nn_f2c f2_n1 clk vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv40}
Np_f2q q2 f2_y vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv41}
Nn_f2q q2 clk f2_n2 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv42}
Nn_f2z f2_n2 f2_y vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv43}
Np_f2i q2_b q2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv44}
Nn_f2i q2_b q2 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv45}
Np_f2k q2 q2_b vdd vdd pmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv46}
Nn_f2k q2 q2_b vss vss nmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv47}

* Flop 3
Np_f3a f3_p1 q2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv48}
Np_f3d f3_x clk f3_p1 vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv49}
Nn_f3a f3_x q2 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv50}
Np_f3y f3_y clk vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv51}
Nn_f3y f3_y f3_x f3_n1 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv52}
Nn_f3c f3_n1 clk vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv53}
Np_f3q q3 f3_y vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv54}
Nn_f3q q3 clk f3_n2 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv55}
Nn_f3z f3_n2 f3_y vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv56}
Np_f3i q3_b q3 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv57}
Nn_f3i q3_b q3 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv58}
Np_f3k q3 q3_b vdd vdd pmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv59}
Nn_f3k q3 q3_b vss vss nmos_rvt nfin=1 l=80n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv60}

* Sample enable decode
* q0 and q3_b never change on the same edge, so the decode cannot glitch.
Np_e1 smp_n q0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv61}
Np_e2 smp_n q3_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv62}
Nn_e1 smp_n q0 e_n1 vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv63}
Nn_e2 e_n1 q3_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv64}
Np_e3 smp_en smp_n vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv65} $ 2 fins for the sampling-clock gate
Nn_e3 smp_en smp_n vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv66}

* Controller clock driver
Np_o1 ck_div q3_b vdd vdd pmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv67} $ 3 fins for a few fF of bridge load
Nn_o1 ck_div q3_b vss vss nmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv68}

* Wire loads
Cw_ck_b ck_b vss {0.15e-15*cap_scale}
Cw_clk clk vss {0.15e-15*cap_scale}
Cw_f0_x f0_x vss {0.15e-15*cap_scale}
Cw_f0_y f0_y vss {0.15e-15*cap_scale}
Cw_q0 q0 vss {0.15e-15*cap_scale}
Cw_q0_b q0_b vss {0.15e-15*cap_scale}
Cw_f1_x f1_x vss {0.15e-15*cap_scale}
Cw_f1_y f1_y vss {0.15e-15*cap_scale}
Cw_q1 q1 vss {0.15e-15*cap_scale}
Cw_q1_b q1_b vss {0.15e-15*cap_scale}
Cw_f2_x f2_x vss {0.15e-15*cap_scale}
Cw_f2_y f2_y vss {0.15e-15*cap_scale}
Cw_q2 q2 vss {0.15e-15*cap_scale}
Cw_q2_b q2_b vss {0.15e-15*cap_scale}
Cw_f3_x f3_x vss {0.15e-15*cap_scale}
Cw_f3_y f3_y vss {0.15e-15*cap_scale}
Cw_q3 q3 vss {0.15e-15*cap_scale}
Cw_q3_b q3_b vss {0.15e-15*cap_scale}
Cw_smp_n smp_n vss {0.15e-15*cap_scale}

.ends dll_div8
