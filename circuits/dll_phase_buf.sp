* Phase buffer

.subckt dll_phase_buf in out vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0

* Input stage
* Four stages keep the phase in step with the true rail of its tap, which the detector and the benches
* read. Three stages on the complement rail left tap0's rail skew from the input buffer in every spacing.
Np_in mid1 in vdd vdd pmos_rvt nfin=16 l=20n asej=1.92e-14 adej=1.92e-14 psej=1.41e-06 pdej=1.41e-06 delvtrand={dv1} $ 16 fins for spacing mismatch
Nn_in mid1 in vss vss nmos_rvt nfin=16 l=20n asej=1.92e-14 adej=1.92e-14 psej=1.41e-06 pdej=1.41e-06 delvtrand={dv2} $ 16 fins for spacing mismatch

* Second stage
Np_mid2 mid2 mid1 vdd vdd pmos_rvt nfin=24 l=20n asej=2.88e-14 adej=2.88e-14 psej=2.11e-06 pdej=2.11e-06 delvtrand={dv3} $ fan-out 1.4 from the input stage
Nn_mid2 mid2 mid1 vss vss nmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv4} $ matches the pull-up

* Third stage
Np_mid3 mid3 mid2 vdd vdd pmos_rvt nfin=48 l=20n asej=5.76e-14 adej=5.76e-14 psej=4.22e-06 pdej=4.22e-06 delvtrand={dv5} $ fan-out 2
Nn_mid3 mid3 mid2 vss vss nmos_rvt nfin=40 l=20n asej=4.8e-14 adej=4.8e-14 psej=3.52e-06 pdej=3.52e-06 delvtrand={dv6} $ matches the pull-up

* Output stage
Np_out out mid3 vdd vdd pmos_rvt nfin=96 l=20n asej=1.15e-13 adej=1.15e-13 psej=8.45e-06 pdej=8.45e-06 delvtrand={dv7} $ fan-out 2
Nn_out out mid3 vss vss nmos_rvt nfin=84 l=20n asej=1.01e-13 adej=1.01e-13 psej=7.39e-06 pdej=7.39e-06 delvtrand={dv8} $ fan-out 3.7 into the 36 fF of route and lanes

* Wire loads
Cw_mid1 mid1 vss {0.15e-15*cap_scale}
Cw_mid2 mid2 vss {0.15e-15*cap_scale}
Cw_mid3 mid3 vss {0.15e-15*cap_scale}

.ends dll_phase_buf
