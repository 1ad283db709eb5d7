* DLL input buffer and line gate

.subckt dll_inbuf ck_in line_en ck_ref lin_t lin_c vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0 dv35=0 dv36=0
+ dv37=0 dv38=0

* Input buffer
Np_buf1 ck_b ck_in vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv1} $ 2 fins, light load on the 100 ohm source
Nn_buf1 ck_b ck_in vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv2}
Np_buf2 ck_ref ck_b vdd vdd pmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv3} $ 3 fins for the divider, gate and flop clocks
Nn_buf2 ck_ref ck_b vss vss nmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv4}

* Local clock complement
Np_ckn ck_n ck_ref vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv5} $ 1 fin, drives four pass-gate devices
Nn_ckn ck_n ck_ref vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv6}

* Enable flop, master open while ck_ref is high
* The master holds line_en while ck_ref is high, so en_q changes only while ck_ref is low,
* whatever the phase of line_en. Both latches use pass gates because clocked-inverter stacks
* made the operating point fail at the ff corner.
Np_m1 m_x ck_n line_en vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7} $ minimum pass gate
Nn_m1 m_x ck_ref line_en vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv8}
Np_m2 m_b m_x vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv9} $ minimum, drives the slave pass gate
Nn_m2 m_b m_x vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv10}
Np_m3 m_f m_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv11} $ minimum feedback
Nn_m3 m_f m_b vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv12}
Np_m4 m_x ck_ref m_f vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv13}
Nn_m4 m_x ck_n m_f vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv14}

* Enable flop, slave open while ck_ref is low
Np_s1 s_x ck_ref m_b vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv15} $ minimum pass gate
Nn_s1 s_x ck_n m_b vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv16}
Np_s2 en_q s_x vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv17} $ minimum, drives the gate and the feedback
Nn_s2 en_q s_x vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv18}
Np_s3 s_f en_q vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv19} $ minimum feedback
Nn_s3 s_f en_q vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv20}
Np_s4 s_x ck_n s_f vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv21}
Nn_s4 s_x ck_ref s_f vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv22}

* Clock gate
Np_g1 gate_n ck_ref vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 delvtrand={dv23} $ 4 fins, ck_ref edge of the gate into the 2-fin split stage
Np_g2 gate_n en_q vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv24} $ static after enable, minimum
Nn_g1 gate_n ck_ref g_n1 vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-7 pdej=4.4e-7 delvtrand={dv25} $ 5 fins each, sets equal rise and fall delay to lin_t
Nn_g2 g_n1 en_q vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-7 pdej=4.4e-7 delvtrand={dv26}

* Split into true and complement
Np_tg split_t vss gate_n vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv27} $ 2 fins, pass gate matched to the split inverter
Nn_tg split_t vdd gate_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv28}
Np_sc split_c gate_n vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv29} $ 2 fins, same delay as the pass gate, for the wider line drivers
Nn_sc split_c gate_n vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv30}

* Cross-coupled pair aligning the split
Np_xt split_t split_c vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv31} $ 1 fin, holds the split within a few ps at ss
Nn_xt split_t split_c vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv32}
Np_xc split_c split_t vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv33}
Nn_xc split_c split_t vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv34}

* Line drivers
Np_dt lin_t split_t vdd vdd pmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-7 pdej=8.8e-7 delvtrand={dv35} $ 10 fins for one 20-fin inverter gate of the lead cell, the edge of a tap
Nn_dt lin_t split_t vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-7 pdej=8.8e-7 delvtrand={dv36}
Np_dc lin_c split_c vdd vdd pmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-7 pdej=8.8e-7 delvtrand={dv37}
Nn_dc lin_c split_c vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-7 pdej=8.8e-7 delvtrand={dv38}

* Wire loads
Cw_ck_b ck_b vss {0.15e-15*cap_scale}
Cw_ck_n ck_n vss {0.15e-15*cap_scale}
Cw_m_x m_x vss {0.15e-15*cap_scale}
Cw_m_b m_b vss {0.15e-15*cap_scale}
Cw_m_f m_f vss {0.15e-15*cap_scale}
Cw_s_x s_x vss {0.15e-15*cap_scale}
Cw_en_q en_q vss {0.15e-15*cap_scale}
Cw_s_f s_f vss {0.15e-15*cap_scale}
Cw_gate_n gate_n vss {0.15e-15*cap_scale}
Cw_split_t split_t vss {0.15e-15*cap_scale}
Cw_split_c split_c vss {0.15e-15*cap_scale}

.ends dll_inbuf
