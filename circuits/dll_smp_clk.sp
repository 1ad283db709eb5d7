* Detector sampling clock

.subckt dll_smp_clk ck smp_en ck_smp vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0

* Input stage
Np_in ck_b ck vdd vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ 1 fin, loads the fan-out like one arbiter input
Nn_in ck_b ck vss vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv2}

* Delay stages
* SLVT, whose delay moves over the corners about as much as the arbiters' decision time does.
* Each stage stacks two 20 nm devices on either side for delay.
* ck_smp then rises about 80 ps after the arbiter inputs at tt, 60 ps at ff and 115 ps at ss.
Np_d1a ck_1p ck_b vdd vdd pmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv3} $ 2 fins, trims the chain's delay at tt and ss
Np_d1b ck_1 ck_b ck_1p vdd pmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv4}
Nn_d1a ck_1n ck_b vss vss nmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv5}
Nn_d1b ck_1 ck_b ck_1n vss nmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv6}
Np_d2a ck_2p ck_1 vdd vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7}
Np_d2b ck_2 ck_1 ck_2p vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}
Nn_d2a ck_2n ck_1 vss vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv9}
Nn_d2b ck_2 ck_1 ck_2n vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv10}
Np_d3a ck_3p ck_2 vdd vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv11}
Np_d3b ck_3 ck_2 ck_3p vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv12}
Nn_d3a ck_3n ck_2 vss vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv13}
Nn_d3b ck_3 ck_2 ck_3n vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv14}
Np_d4a ck_4p ck_3 vdd vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv15}
Np_d4b ck_4 ck_3 ck_4p vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv16}
Nn_d4a ck_4n ck_3 vss vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv17}
Nn_d4b ck_4 ck_3 ck_4n vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv18}
Np_d ck_d ck_4 vdd vdd pmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv19}
Nn_d ck_d ck_4 vss vss nmos_slvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv20}

* Latch clock complement
* Taken after ck_d so that the latch's NMOS side opens only once the gate below is closed.
Np_db ck_db ck_d vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv21}
Nn_db ck_db ck_d vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv22}

* Enable latch, transparent while ck_d is low
* smp_en must not change within one inverter delay after ck_d rises, because the NMOS side closes
* late. smp_en follows ck_ref, and in the arbiter bench it stays at least 40 ps from any rise of ck_d.
Np_en en_p smp_en vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv23}
Np_lat en_b ck_d en_p vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv24}
Nn_lat en_b ck_db en_n vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv25}
Nn_en en_n smp_en vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv26}
Np_enl en_l en_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv27}
Nn_enl en_l en_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv28}

* Clock gate
Np_g1 smp_b ck_d vdd vdd pmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv29} $ 2 fins to drive the output stage
Np_g2 smp_b en_l vdd vdd pmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv30}
Nn_g1 smp_b ck_d gate_n vss nmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv31}
Nn_g2 gate_n en_l vss vss nmos_slvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv32}

* Output driver
Np_out ck_smp smp_b vdd vdd pmos_slvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 delvtrand={dv33} $ 6 fins for 16 flop clock inputs and the bank route
Nn_out ck_smp smp_b vss vss nmos_slvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 delvtrand={dv34}

* Wire loads
Cw_ck_b ck_b vss {0.15e-15*cap_scale}
Cw_ck_1 ck_1 vss {0.15e-15*cap_scale}
Cw_ck_2 ck_2 vss {0.15e-15*cap_scale}
Cw_ck_3 ck_3 vss {0.15e-15*cap_scale}
Cw_ck_4 ck_4 vss {0.15e-15*cap_scale}
Cw_ck_1p ck_1p vss {0.15e-15*cap_scale}
Cw_ck_1n ck_1n vss {0.15e-15*cap_scale}
Cw_ck_2p ck_2p vss {0.15e-15*cap_scale}
Cw_ck_2n ck_2n vss {0.15e-15*cap_scale}
Cw_ck_3p ck_3p vss {0.15e-15*cap_scale}
Cw_ck_3n ck_3n vss {0.15e-15*cap_scale}
Cw_ck_4p ck_4p vss {0.15e-15*cap_scale}
Cw_ck_4n ck_4n vss {0.15e-15*cap_scale}
Cw_ck_d ck_d vss {0.15e-15*cap_scale}
Cw_ck_db ck_db vss {0.15e-15*cap_scale}
Cw_en_p en_p vss {0.15e-15*cap_scale}
Cw_en_n en_n vss {0.15e-15*cap_scale}
Cw_en_b en_b vss {0.15e-15*cap_scale}
Cw_en_l en_l vss {0.15e-15*cap_scale}
Cw_smp_b smp_b vss {0.15e-15*cap_scale}
Cw_gate_n gate_n vss {0.15e-15*cap_scale}

.ends dll_smp_clk
