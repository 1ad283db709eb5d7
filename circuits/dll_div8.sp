* DLL divide-by-8 counter

.subckt dll_div8 ck ck_div smp_en vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0 dv35=0 dv36=0
+ dv37=0 dv38=0 dv39=0 dv40=0 dv41=0 dv42=0 dv43=0 dv44=0 dv45=0 dv46=0 dv47=0 dv48=0
+ dv49=0 dv50=0 dv51=0 dv52=0 dv53=0 dv54=0 dv55=0 dv56=0 dv57=0 dv58=0 dv59=0 dv60=0
+ dv61=0 dv62=0 dv63=0 dv64=0 dv65=0 dv66=0 dv67=0 dv68=0 dv69=0 dv70=0 dv71=0 dv72=0
+ dv73=0 dv74=0 dv75=0 dv76=0 dv77=0 dv78=0 dv79=0 dv80=0 dv81=0 dv82=0 dv83=0 dv84=0
+ dv85=0 dv86=0 dv87=0 dv88=0 dv89=0 dv90=0 dv91=0 dv92=0 dv93=0 dv94=0 dv95=0 dv96=0
+ dv97=0 dv98=0 dv99=0 dv100=0 dv101=0 dv102=0 dv103=0 dv104=0 dv105=0 dv106=0 dv107=0 dv108=0
+ dv109=0 dv110=0 dv111=0 dv112=0 dv113=0 dv114=0

* Clock buffer
* ck_buf drives the four flops' local clock inverters, 16 fins on a 4-fin input.
Np_ck1 ck_b ck vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv1} $ 1 fin, light load on ck_ref
Nn_ck1 ck_b ck vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv2}
Np_ck2 ck_buf ck_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv3} $ 2 fins for four local clock inverters, fan-out 4
Nn_ck2 ck_buf ck_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv4}

* Self-start gate
* d0 = !((q1 | q2) & q3_b) folds every unused state into the count within five clocks.
Np_s1 s_p q1 vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv5} $ 2-fin stacks
Np_s2 d0 q2 s_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv6}
Np_s3 d0 q3_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv7} $ minimum, parallel to the stack
Nn_s1 d0 q1 s_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv8}
Nn_s2 d0 q2 s_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv9}
Nn_s3 s_n q3_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv10}

* Flop 0, master open while ck is low
* The feedback stages are clocked, so no stage ever fights another.
Np_f0n f0_ckn ck_buf vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv11} $ local clock, 2 fins for 8 fins of clock gates and the next inverter
Nn_f0n f0_ckn ck_buf vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv12}
Np_f0p f0_ckp f0_ckn vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv13} $ 2 fins for 8 fins of clock gates
Nn_f0p f0_ckp f0_ckn vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv14}
Np_f0_mia f0_mi_p d0 vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv15} $ 2-fin stacks, one inverter's drive
Np_f0_mib f0_m f0_ckp f0_mi_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv16}
Nn_f0_mib f0_m f0_ckn f0_mi_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv17}
Nn_f0_mia f0_mi_n d0 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv18}
Np_f0_mv f0_mb f0_m vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv19} $ minimum, drives the master feedback
Nn_f0_mv f0_mb f0_m vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv20}
Np_f0_mfa f0_mf_p f0_mb vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv21}
Np_f0_mfb f0_m f0_ckn f0_mf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv22}
Nn_f0_mfb f0_m f0_ckp f0_mf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv23}
Nn_f0_mfa f0_mf_n f0_mb vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv24}
Np_f0_sia f0_si_p f0_m vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv25}
Np_f0_sib q0 f0_ckn f0_si_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv26}
Nn_f0_sib q0 f0_ckp f0_si_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv27}
Nn_f0_sia f0_si_n f0_m vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv28}
Np_f0_sv q0_b q0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv29} $ minimum, drives the next flop
Nn_f0_sv q0_b q0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv30}
Np_f0_sfa f0_sf_p q0_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv31}
Np_f0_sfb q0 f0_ckp f0_sf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv32}
Nn_f0_sfb q0 f0_ckn f0_sf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv33}
Nn_f0_sfa f0_sf_n q0_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv34}

* Flop 1
Np_f1n f1_ckn ck_buf vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv35}
Nn_f1n f1_ckn ck_buf vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv36}
Np_f1p f1_ckp f1_ckn vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv37}
Nn_f1p f1_ckp f1_ckn vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv38}
Np_f1_mia f1_mi_p q0_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv39}
Np_f1_mib f1_m f1_ckp f1_mi_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv40}
Nn_f1_mib f1_m f1_ckn f1_mi_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv41}
Nn_f1_mia f1_mi_n q0_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv42}
Np_f1_mv f1_mb f1_m vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv43}
Nn_f1_mv f1_mb f1_m vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv44}
Np_f1_mfa f1_mf_p f1_mb vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv45}
Np_f1_mfb f1_m f1_ckn f1_mf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv46}
Nn_f1_mfb f1_m f1_ckp f1_mf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv47}
Nn_f1_mfa f1_mf_n f1_mb vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv48}
Np_f1_sia f1_si_p f1_m vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv49}
Np_f1_sib q1 f1_ckn f1_si_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv50}
Nn_f1_sib q1 f1_ckp f1_si_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv51}
Nn_f1_sia f1_si_n f1_m vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv52}
Np_f1_sv q1_b q1 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv53}
Nn_f1_sv q1_b q1 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv54}
Np_f1_sfa f1_sf_p q1_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv55}
Np_f1_sfb q1 f1_ckp f1_sf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv56}
Nn_f1_sfb q1 f1_ckn f1_sf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv57}
Nn_f1_sfa f1_sf_n q1_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv58}

* Flop 2
Np_f2n f2_ckn ck_buf vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv59}
Nn_f2n f2_ckn ck_buf vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv60}
Np_f2p f2_ckp f2_ckn vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv61}
Nn_f2p f2_ckp f2_ckn vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv62}
Np_f2_mia f2_mi_p q1_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv63}
Np_f2_mib f2_m f2_ckp f2_mi_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv64}
Nn_f2_mib f2_m f2_ckn f2_mi_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv65}
Nn_f2_mia f2_mi_n q1_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv66}
Np_f2_mv f2_mb f2_m vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv67}
Nn_f2_mv f2_mb f2_m vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv68}
Np_f2_mfa f2_mf_p f2_mb vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv69}
Np_f2_mfb f2_m f2_ckn f2_mf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv70}
Nn_f2_mfb f2_m f2_ckp f2_mf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv71}
Nn_f2_mfa f2_mf_n f2_mb vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv72}
Np_f2_sia f2_si_p f2_m vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv73}
Np_f2_sib q2 f2_ckn f2_si_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv74}
Nn_f2_sib q2 f2_ckp f2_si_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv75}
Nn_f2_sia f2_si_n f2_m vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv76}
Np_f2_sv q2_b q2 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv77}
Nn_f2_sv q2_b q2 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv78}
Np_f2_sfa f2_sf_p q2_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv79}
Np_f2_sfb q2 f2_ckp f2_sf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv80}
Nn_f2_sfb q2 f2_ckn f2_sf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv81}
Nn_f2_sfa f2_sf_n q2_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv82}

* Flop 3
Np_f3n f3_ckn ck_buf vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv83}
Nn_f3n f3_ckn ck_buf vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv84}
Np_f3p f3_ckp f3_ckn vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv85}
Nn_f3p f3_ckp f3_ckn vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv86}
Np_f3_mia f3_mi_p q2_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv87}
Np_f3_mib f3_m f3_ckp f3_mi_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv88}
Nn_f3_mib f3_m f3_ckn f3_mi_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv89}
Nn_f3_mia f3_mi_n q2_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv90}
Np_f3_mv f3_mb f3_m vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv91}
Nn_f3_mv f3_mb f3_m vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv92}
Np_f3_mfa f3_mf_p f3_mb vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv93}
Np_f3_mfb f3_m f3_ckn f3_mf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv94}
Nn_f3_mfb f3_m f3_ckp f3_mf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv95}
Nn_f3_mfa f3_mf_n f3_mb vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv96}
Np_f3_sia f3_si_p f3_m vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv97}
Np_f3_sib q3 f3_ckn f3_si_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv98}
Nn_f3_sib q3 f3_ckp f3_si_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv99}
Nn_f3_sia f3_si_n f3_m vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv100}
Np_f3_sv q3_b q3 vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv101} $ 2 fins for the self-start gate, the decode and the output driver
Nn_f3_sv q3_b q3 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv102}
Np_f3_sfa f3_sf_p q3_b vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv103}
Np_f3_sfb q3 f3_ckp f3_sf_p vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv104}
Nn_f3_sfb q3 f3_ckn f3_sf_n vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv105}
Nn_f3_sfa f3_sf_n q3_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv106}

* Sample enable decode
* q0 and q3_b never change on the same edge, so the decode cannot glitch.
Np_e1 smp_n q0 vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv107}
Np_e2 smp_n q3_b vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 delvtrand={dv108}
Nn_e1 smp_n q0 e_n1 vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv109} $ 2-fin stack
Nn_e2 e_n1 q3_b vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv110}
Np_e3 smp_en smp_n vdd vdd pmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv111} $ 2 fins for the sampling-clock latch
Nn_e3 smp_en smp_n vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 delvtrand={dv112}

* Controller clock driver
Np_o1 ck_div q3_b vdd vdd pmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv113} $ 3 fins for a few fF of bridge load
Nn_o1 ck_div q3_b vss vss nmos_rvt nfin=3 l=20n asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 delvtrand={dv114}

* Wire loads
Cw_ck_b ck_b vss {0.15e-15*cap_scale}
Cw_ck_buf ck_buf vss {0.15e-15*cap_scale}
Cw_s_p s_p vss {0.15e-15*cap_scale}
Cw_s_n s_n vss {0.15e-15*cap_scale}
Cw_d0 d0 vss {0.15e-15*cap_scale}
Cw_f0_mi_p f0_mi_p vss {0.15e-15*cap_scale}
Cw_f0_mi_n f0_mi_n vss {0.15e-15*cap_scale}
Cw_f0_mf_p f0_mf_p vss {0.15e-15*cap_scale}
Cw_f0_mf_n f0_mf_n vss {0.15e-15*cap_scale}
Cw_f0_si_p f0_si_p vss {0.15e-15*cap_scale}
Cw_f0_si_n f0_si_n vss {0.15e-15*cap_scale}
Cw_f0_sf_p f0_sf_p vss {0.15e-15*cap_scale}
Cw_f0_sf_n f0_sf_n vss {0.15e-15*cap_scale}
Cw_f0_ckn f0_ckn vss {0.15e-15*cap_scale}
Cw_f0_ckp f0_ckp vss {0.15e-15*cap_scale}
Cw_f0_m f0_m vss {0.15e-15*cap_scale}
Cw_f0_mb f0_mb vss {0.15e-15*cap_scale}
Cw_q0 q0 vss {0.15e-15*cap_scale}
Cw_q0_b q0_b vss {0.15e-15*cap_scale}
Cw_f1_mi_p f1_mi_p vss {0.15e-15*cap_scale}
Cw_f1_mi_n f1_mi_n vss {0.15e-15*cap_scale}
Cw_f1_mf_p f1_mf_p vss {0.15e-15*cap_scale}
Cw_f1_mf_n f1_mf_n vss {0.15e-15*cap_scale}
Cw_f1_si_p f1_si_p vss {0.15e-15*cap_scale}
Cw_f1_si_n f1_si_n vss {0.15e-15*cap_scale}
Cw_f1_sf_p f1_sf_p vss {0.15e-15*cap_scale}
Cw_f1_sf_n f1_sf_n vss {0.15e-15*cap_scale}
Cw_f1_ckn f1_ckn vss {0.15e-15*cap_scale}
Cw_f1_ckp f1_ckp vss {0.15e-15*cap_scale}
Cw_f1_m f1_m vss {0.15e-15*cap_scale}
Cw_f1_mb f1_mb vss {0.15e-15*cap_scale}
Cw_q1 q1 vss {0.15e-15*cap_scale}
Cw_q1_b q1_b vss {0.15e-15*cap_scale}
Cw_f2_mi_p f2_mi_p vss {0.15e-15*cap_scale}
Cw_f2_mi_n f2_mi_n vss {0.15e-15*cap_scale}
Cw_f2_mf_p f2_mf_p vss {0.15e-15*cap_scale}
Cw_f2_mf_n f2_mf_n vss {0.15e-15*cap_scale}
Cw_f2_si_p f2_si_p vss {0.15e-15*cap_scale}
Cw_f2_si_n f2_si_n vss {0.15e-15*cap_scale}
Cw_f2_sf_p f2_sf_p vss {0.15e-15*cap_scale}
Cw_f2_sf_n f2_sf_n vss {0.15e-15*cap_scale}
Cw_f2_ckn f2_ckn vss {0.15e-15*cap_scale}
Cw_f2_ckp f2_ckp vss {0.15e-15*cap_scale}
Cw_f2_m f2_m vss {0.15e-15*cap_scale}
Cw_f2_mb f2_mb vss {0.15e-15*cap_scale}
Cw_q2 q2 vss {0.15e-15*cap_scale}
Cw_q2_b q2_b vss {0.15e-15*cap_scale}
Cw_f3_mi_p f3_mi_p vss {0.15e-15*cap_scale}
Cw_f3_mi_n f3_mi_n vss {0.15e-15*cap_scale}
Cw_f3_mf_p f3_mf_p vss {0.15e-15*cap_scale}
Cw_f3_mf_n f3_mf_n vss {0.15e-15*cap_scale}
Cw_f3_si_p f3_si_p vss {0.15e-15*cap_scale}
Cw_f3_si_n f3_si_n vss {0.15e-15*cap_scale}
Cw_f3_sf_p f3_sf_p vss {0.15e-15*cap_scale}
Cw_f3_sf_n f3_sf_n vss {0.15e-15*cap_scale}
Cw_f3_ckn f3_ckn vss {0.15e-15*cap_scale}
Cw_f3_ckp f3_ckp vss {0.15e-15*cap_scale}
Cw_f3_m f3_m vss {0.15e-15*cap_scale}
Cw_f3_mb f3_mb vss {0.15e-15*cap_scale}
Cw_q3 q3 vss {0.15e-15*cap_scale}
Cw_q3_b q3_b vss {0.15e-15*cap_scale}
Cw_smp_n smp_n vss {0.15e-15*cap_scale}
Cw_e_n1 e_n1 vss {0.15e-15*cap_scale}

.ends dll_div8
