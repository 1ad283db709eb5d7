* Line code drivers

.subckt dll_code_drv c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0 dv35=0 dv36=0
+ dv37=0 dv38=0 dv39=0 dv40=0 dv41=0 dv42=0 dv43=0 dv44=0 dv45=0 dv46=0 dv47=0 dv48=0
+ dv49=0 dv50=0 dv51=0 dv52=0 dv53=0 dv54=0 dv55=0 dv56=0 dv57=0 dv58=0 dv59=0 dv60=0
+ dv61=0 dv62=0 dv63=0 dv64=0 dv65=0 dv66=0 dv67=0 dv68=0 dv69=0 dv70=0 dv71=0 dv72=0
+ dv73=0 dv74=0 dv75=0 dv76=0 dv77=0 dv78=0 dv79=0 dv80=0 dv81=0 dv82=0 dv83=0 dv84=0
+ dv85=0 dv86=0 dv87=0 dv88=0 dv89=0 dv90=0 dv91=0 dv92=0 dv93=0 dv94=0 dv95=0 dv96=0
+ dv97=0 dv98=0 dv99=0 dv100=0 dv101=0 dv102=0 dv103=0 dv104=0 dv105=0 dv106=0 dv107=0 dv108=0
+ dv109=0 dv110=0 dv111=0 dv112=0 dv113=0 dv114=0 dv115=0 dv116=0 dv117=0 dv118=0 dv119=0 dv120=0
+ dv121=0 dv122=0 dv123=0 dv124=0 dv125=0 dv126=0 dv127=0 dv128=0 dv129=0 dv130=0 dv131=0 dv132=0
+ dv133=0 dv134=0 dv135=0 dv136=0 dv137=0 dv138=0 dv139=0 dv140=0 dv141=0 dv142=0 dv143=0 dv144=0
+ dv145=0 dv146=0 dv147=0 dv148=0

* Coarse bits, output stages sized to the switch fins on each line
* Every stage is five times the first cut, as the switches it drives are.
Np_c0a cb0 c0 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv1}
Nn_c0a cb0 c0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv2}
Np_c0b cg0 cb0 vdd vdd pmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv3} $ 100 switch fins
Nn_c0b cg0 cb0 vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv4}
Np_c1a cb1 c1 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv5}
Nn_c1a cb1 c1 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv6}
Np_c1b cg1 cb1 vdd vdd pmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv7} $ 200 switch fins
Nn_c1b cg1 cb1 vss vss nmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv8}
Np_c2a cb2 c2 vdd vdd pmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv9} $ a quarter of the output stage
Nn_c2a cb2 c2 vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv10} $ a quarter of the output stage
Np_c2b cg2 cb2 vdd vdd pmos_rvt nfin=40 l=20n asej=4.8e-14 adej=4.8e-14 psej=3.52e-06 pdej=3.52e-06 delvtrand={dv11} $ 400 switch fins
Nn_c2b cg2 cb2 vss vss nmos_rvt nfin=40 l=20n asej=4.8e-14 adej=4.8e-14 psej=3.52e-06 pdej=3.52e-06 delvtrand={dv12}
Np_c3a cb3 c3 vdd vdd pmos_rvt nfin=15 l=20n asej=1.8e-14 adej=1.8e-14 psej=1.32e-06 pdej=1.32e-06 delvtrand={dv13} $ a quarter of the output stage
Nn_c3a cb3 c3 vss vss nmos_rvt nfin=15 l=20n asej=1.8e-14 adej=1.8e-14 psej=1.32e-06 pdej=1.32e-06 delvtrand={dv14} $ a quarter of the output stage
Np_c3b cg3 cb3 vdd vdd pmos_rvt nfin=60 l=20n asej=7.2e-14 adej=7.2e-14 psej=5.28e-06 pdej=5.28e-06 delvtrand={dv15} $ 600 switch fins
Nn_c3b cg3 cb3 vss vss nmos_rvt nfin=60 l=20n asej=7.2e-14 adej=7.2e-14 psej=5.28e-06 pdej=5.28e-06 delvtrand={dv16}
Np_c4a cb4 c4 vdd vdd pmos_rvt nfin=15 l=20n asej=1.8e-14 adej=1.8e-14 psej=1.32e-06 pdej=1.32e-06 delvtrand={dv17} $ about a third of the output stage
Nn_c4a cb4 c4 vss vss nmos_rvt nfin=15 l=20n asej=1.8e-14 adej=1.8e-14 psej=1.32e-06 pdej=1.32e-06 delvtrand={dv18} $ about a third of the output stage
Np_c4b cg4 cb4 vdd vdd pmos_rvt nfin=50 l=20n asej=6e-14 adej=6e-14 psej=4.4e-06 pdej=4.4e-06 delvtrand={dv19} $ 500 switch fins
Nn_c4b cg4 cb4 vss vss nmos_rvt nfin=50 l=20n asej=6e-14 adej=6e-14 psej=4.4e-06 pdej=4.4e-06 delvtrand={dv20}

* Fine units, five 5-fin switches a line
Np_f0a fb0 f0 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv21}
Nn_f0a fb0 f0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv22}
Np_f0b fg0 fb0 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv23}
Nn_f0b fg0 fb0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv24}
Np_f1a fb1 f1 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv25}
Nn_f1a fb1 f1 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv26}
Np_f1b fg1 fb1 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv27}
Nn_f1b fg1 fb1 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv28}
Np_f2a fb2 f2 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv29}
Nn_f2a fb2 f2 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv30}
Np_f2b fg2 fb2 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv31}
Nn_f2b fg2 fb2 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv32}
Np_f3a fb3 f3 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv33}
Nn_f3a fb3 f3 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv34}
Np_f3b fg3 fb3 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv35}
Nn_f3b fg3 fb3 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv36}
Np_f4a fb4 f4 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv37}
Nn_f4a fb4 f4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv38}
Np_f4b fg4 fb4 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv39}
Nn_f4b fg4 fb4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv40}
Np_f5a fb5 f5 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv41}
Nn_f5a fb5 f5 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv42}
Np_f5b fg5 fb5 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv43}
Nn_f5b fg5 fb5 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv44}
Np_f6a fb6 f6 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv45}
Nn_f6a fb6 f6 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv46}
Np_f6b fg6 fb6 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv47}
Nn_f6b fg6 fb6 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv48}
Np_f7a fb7 f7 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv49}
Nn_f7a fb7 f7 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv50}
Np_f7b fg7 fb7 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv51}
Nn_f7b fg7 fb7 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv52}
Np_f8a fb8 f8 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv53}
Nn_f8a fb8 f8 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv54}
Np_f8b fg8 fb8 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv55}
Nn_f8b fg8 fb8 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv56}
Np_f9a fb9 f9 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv57}
Nn_f9a fb9 f9 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv58}
Np_f9b fg9 fb9 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv59}
Nn_f9b fg9 fb9 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv60}
Np_f10a fb10 f10 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv61}
Nn_f10a fb10 f10 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv62}
Np_f10b fg10 fb10 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv63}
Nn_f10b fg10 fb10 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv64}
Np_f11a fb11 f11 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv65}
Nn_f11a fb11 f11 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv66}
Np_f11b fg11 fb11 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv67}
Nn_f11b fg11 fb11 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv68}
Np_f12a fb12 f12 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv69}
Nn_f12a fb12 f12 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv70}
Np_f12b fg12 fb12 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv71}
Nn_f12b fg12 fb12 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv72}
Np_f13a fb13 f13 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv73}
Nn_f13a fb13 f13 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv74}
Np_f13b fg13 fb13 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv75}
Nn_f13b fg13 fb13 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv76}
Np_f14a fb14 f14 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv77}
Nn_f14a fb14 f14 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv78}
Np_f14b fg14 fb14 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv79}
Nn_f14b fg14 fb14 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv80}
Np_f15a fb15 f15 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv81}
Nn_f15a fb15 f15 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv82}
Np_f15b fg15 fb15 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv83}
Nn_f15b fg15 fb15 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv84}
Np_f16a fb16 f16 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv85}
Nn_f16a fb16 f16 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv86}
Np_f16b fg16 fb16 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv87}
Nn_f16b fg16 fb16 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv88}
Np_f17a fb17 f17 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv89}
Nn_f17a fb17 f17 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv90}
Np_f17b fg17 fb17 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv91}
Nn_f17b fg17 fb17 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv92}
Np_f18a fb18 f18 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv93}
Nn_f18a fb18 f18 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv94}
Np_f18b fg18 fb18 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv95}
Nn_f18b fg18 fb18 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv96}
Np_f19a fb19 f19 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv97}
Nn_f19a fb19 f19 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv98}
Np_f19b fg19 fb19 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv99}
Nn_f19b fg19 fb19 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv100}
Np_f20a fb20 f20 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv101}
Nn_f20a fb20 f20 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv102}
Np_f20b fg20 fb20 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv103}
Nn_f20b fg20 fb20 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv104}
Np_f21a fb21 f21 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv105}
Nn_f21a fb21 f21 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv106}
Np_f21b fg21 fb21 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv107}
Nn_f21b fg21 fb21 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv108}
Np_f22a fb22 f22 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv109}
Nn_f22a fb22 f22 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv110}
Np_f22b fg22 fb22 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv111}
Nn_f22b fg22 fb22 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv112}
Np_f23a fb23 f23 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv113}
Nn_f23a fb23 f23 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv114}
Np_f23b fg23 fb23 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv115}
Nn_f23b fg23 fb23 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv116}
Np_f24a fb24 f24 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv117}
Nn_f24a fb24 f24 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv118}
Np_f24b fg24 fb24 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv119}
Nn_f24b fg24 fb24 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv120}
Np_f25a fb25 f25 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv121}
Nn_f25a fb25 f25 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv122}
Np_f25b fg25 fb25 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv123}
Nn_f25b fg25 fb25 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv124}
Np_f26a fb26 f26 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv125}
Nn_f26a fb26 f26 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv126}
Np_f26b fg26 fb26 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv127}
Nn_f26b fg26 fb26 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv128}
Np_f27a fb27 f27 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv129}
Nn_f27a fb27 f27 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv130}
Np_f27b fg27 fb27 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv131}
Nn_f27b fg27 fb27 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv132}
Np_f28a fb28 f28 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv133}
Nn_f28a fb28 f28 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv134}
Np_f28b fg28 fb28 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv135}
Nn_f28b fg28 fb28 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv136}
Np_f29a fb29 f29 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv137}
Nn_f29a fb29 f29 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv138}
Np_f29b fg29 fb29 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv139}
Nn_f29b fg29 fb29 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv140}
Np_f30a fb30 f30 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv141}
Nn_f30a fb30 f30 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv142}
Np_f30b fg30 fb30 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv143}
Nn_f30b fg30 fb30 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv144}
Np_f31a fb31 f31 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv145}
Nn_f31a fb31 f31 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv146}
Np_f31b fg31 fb31 vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv147}
Nn_f31b fg31 fb31 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv148}

* Wire loads
* Every input carries 1 fF of route from the controller, and every output 2 fF along the ten cells of the line.
Cw_c0 c0 vss {1e-15*cap_scale}
Cw_c1 c1 vss {1e-15*cap_scale}
Cw_c2 c2 vss {1e-15*cap_scale}
Cw_c3 c3 vss {1e-15*cap_scale}
Cw_c4 c4 vss {1e-15*cap_scale}
Cw_f0 f0 vss {1e-15*cap_scale}
Cw_f1 f1 vss {1e-15*cap_scale}
Cw_f2 f2 vss {1e-15*cap_scale}
Cw_f3 f3 vss {1e-15*cap_scale}
Cw_f4 f4 vss {1e-15*cap_scale}
Cw_f5 f5 vss {1e-15*cap_scale}
Cw_f6 f6 vss {1e-15*cap_scale}
Cw_f7 f7 vss {1e-15*cap_scale}
Cw_f8 f8 vss {1e-15*cap_scale}
Cw_f9 f9 vss {1e-15*cap_scale}
Cw_f10 f10 vss {1e-15*cap_scale}
Cw_f11 f11 vss {1e-15*cap_scale}
Cw_f12 f12 vss {1e-15*cap_scale}
Cw_f13 f13 vss {1e-15*cap_scale}
Cw_f14 f14 vss {1e-15*cap_scale}
Cw_f15 f15 vss {1e-15*cap_scale}
Cw_f16 f16 vss {1e-15*cap_scale}
Cw_f17 f17 vss {1e-15*cap_scale}
Cw_f18 f18 vss {1e-15*cap_scale}
Cw_f19 f19 vss {1e-15*cap_scale}
Cw_f20 f20 vss {1e-15*cap_scale}
Cw_f21 f21 vss {1e-15*cap_scale}
Cw_f22 f22 vss {1e-15*cap_scale}
Cw_f23 f23 vss {1e-15*cap_scale}
Cw_f24 f24 vss {1e-15*cap_scale}
Cw_f25 f25 vss {1e-15*cap_scale}
Cw_f26 f26 vss {1e-15*cap_scale}
Cw_f27 f27 vss {1e-15*cap_scale}
Cw_f28 f28 vss {1e-15*cap_scale}
Cw_f29 f29 vss {1e-15*cap_scale}
Cw_f30 f30 vss {1e-15*cap_scale}
Cw_f31 f31 vss {1e-15*cap_scale}
Cw_cb0 cb0 vss {0.15e-15*cap_scale}
Cw_cb1 cb1 vss {0.15e-15*cap_scale}
Cw_cb2 cb2 vss {0.15e-15*cap_scale}
Cw_cb3 cb3 vss {0.15e-15*cap_scale}
Cw_cb4 cb4 vss {0.15e-15*cap_scale}
Cw_fb0 fb0 vss {0.15e-15*cap_scale}
Cw_fb1 fb1 vss {0.15e-15*cap_scale}
Cw_fb2 fb2 vss {0.15e-15*cap_scale}
Cw_fb3 fb3 vss {0.15e-15*cap_scale}
Cw_fb4 fb4 vss {0.15e-15*cap_scale}
Cw_fb5 fb5 vss {0.15e-15*cap_scale}
Cw_fb6 fb6 vss {0.15e-15*cap_scale}
Cw_fb7 fb7 vss {0.15e-15*cap_scale}
Cw_fb8 fb8 vss {0.15e-15*cap_scale}
Cw_fb9 fb9 vss {0.15e-15*cap_scale}
Cw_fb10 fb10 vss {0.15e-15*cap_scale}
Cw_fb11 fb11 vss {0.15e-15*cap_scale}
Cw_fb12 fb12 vss {0.15e-15*cap_scale}
Cw_fb13 fb13 vss {0.15e-15*cap_scale}
Cw_fb14 fb14 vss {0.15e-15*cap_scale}
Cw_fb15 fb15 vss {0.15e-15*cap_scale}
Cw_fb16 fb16 vss {0.15e-15*cap_scale}
Cw_fb17 fb17 vss {0.15e-15*cap_scale}
Cw_fb18 fb18 vss {0.15e-15*cap_scale}
Cw_fb19 fb19 vss {0.15e-15*cap_scale}
Cw_fb20 fb20 vss {0.15e-15*cap_scale}
Cw_fb21 fb21 vss {0.15e-15*cap_scale}
Cw_fb22 fb22 vss {0.15e-15*cap_scale}
Cw_fb23 fb23 vss {0.15e-15*cap_scale}
Cw_fb24 fb24 vss {0.15e-15*cap_scale}
Cw_fb25 fb25 vss {0.15e-15*cap_scale}
Cw_fb26 fb26 vss {0.15e-15*cap_scale}
Cw_fb27 fb27 vss {0.15e-15*cap_scale}
Cw_fb28 fb28 vss {0.15e-15*cap_scale}
Cw_fb29 fb29 vss {0.15e-15*cap_scale}
Cw_fb30 fb30 vss {0.15e-15*cap_scale}
Cw_fb31 fb31 vss {0.15e-15*cap_scale}
Cw_cg0 cg0 vss {2e-15*cap_scale}
Cw_cg1 cg1 vss {2e-15*cap_scale}
Cw_cg2 cg2 vss {2e-15*cap_scale}
Cw_cg3 cg3 vss {2e-15*cap_scale}
Cw_cg4 cg4 vss {2e-15*cap_scale}
Cw_fg0 fg0 vss {2e-15*cap_scale}
Cw_fg1 fg1 vss {2e-15*cap_scale}
Cw_fg2 fg2 vss {2e-15*cap_scale}
Cw_fg3 fg3 vss {2e-15*cap_scale}
Cw_fg4 fg4 vss {2e-15*cap_scale}
Cw_fg5 fg5 vss {2e-15*cap_scale}
Cw_fg6 fg6 vss {2e-15*cap_scale}
Cw_fg7 fg7 vss {2e-15*cap_scale}
Cw_fg8 fg8 vss {2e-15*cap_scale}
Cw_fg9 fg9 vss {2e-15*cap_scale}
Cw_fg10 fg10 vss {2e-15*cap_scale}
Cw_fg11 fg11 vss {2e-15*cap_scale}
Cw_fg12 fg12 vss {2e-15*cap_scale}
Cw_fg13 fg13 vss {2e-15*cap_scale}
Cw_fg14 fg14 vss {2e-15*cap_scale}
Cw_fg15 fg15 vss {2e-15*cap_scale}
Cw_fg16 fg16 vss {2e-15*cap_scale}
Cw_fg17 fg17 vss {2e-15*cap_scale}
Cw_fg18 fg18 vss {2e-15*cap_scale}
Cw_fg19 fg19 vss {2e-15*cap_scale}
Cw_fg20 fg20 vss {2e-15*cap_scale}
Cw_fg21 fg21 vss {2e-15*cap_scale}
Cw_fg22 fg22 vss {2e-15*cap_scale}
Cw_fg23 fg23 vss {2e-15*cap_scale}
Cw_fg24 fg24 vss {2e-15*cap_scale}
Cw_fg25 fg25 vss {2e-15*cap_scale}
Cw_fg26 fg26 vss {2e-15*cap_scale}
Cw_fg27 fg27 vss {2e-15*cap_scale}
Cw_fg28 fg28 vss {2e-15*cap_scale}
Cw_fg29 fg29 vss {2e-15*cap_scale}
Cw_fg30 fg30 vss {2e-15*cap_scale}
Cw_fg31 fg31 vss {2e-15*cap_scale}

.ends dll_code_drv
