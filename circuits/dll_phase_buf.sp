* Phase buffer

.subckt dll_phase_buf in out vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0

* Input stage
* The three stages invert, so the line connects this input to the complement rail of its tap, and the phase
* rises with the true rail. The true rail keeps the detector's mux inputs, and tap4's complement rail carries
* the dummy copy, so every tap keeps one buffer input in both detector modes.
Np_in mid1 in vdd vdd pmos_rvt nfin=16 l=20n asej=1.92e-14 adej=1.92e-14 psej=1.41e-06 pdej=1.41e-06 delvtrand={dv1} $ 16 fins for spacing mismatch
Nn_in mid1 in vss vss nmos_rvt nfin=16 l=20n asej=1.92e-14 adej=1.92e-14 psej=1.41e-06 pdej=1.41e-06 delvtrand={dv2} $ 16 fins for spacing mismatch

* Middle stage
Np_mid mid2 mid1 vdd vdd pmos_rvt nfin=32 l=20n asej=3.84e-14 adej=3.84e-14 psej=2.82e-06 pdej=2.82e-06 delvtrand={dv3} $ fan-out 1.9 from the input stage
Nn_mid mid2 mid1 vss vss nmos_rvt nfin=28 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.46e-06 pdej=2.46e-06 delvtrand={dv4} $ matches the pull-up

* Output stage
Np_out out mid2 vdd vdd pmos_rvt nfin=96 l=20n asej=1.15e-13 adej=1.15e-13 psej=8.45e-06 pdej=8.45e-06 delvtrand={dv5} $ fan-out 3 from the middle stage
Nn_out out mid2 vss vss nmos_rvt nfin=84 l=20n asej=1.01e-13 adej=1.01e-13 psej=7.39e-06 pdej=7.39e-06 delvtrand={dv6} $ fan-out 3.7 into the 36 fF of route and lanes

* Wire loads
Cw_mid1 mid1 vss {0.15e-15*cap_scale}
Cw_mid2 mid2 vss {0.15e-15*cap_scale}

.ends dll_phase_buf
