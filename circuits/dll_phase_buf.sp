* Phase buffer

.subckt dll_phase_buf in out vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0

* Input stage
Np_in mid in vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv1} $ 4 fins for spacing mismatch
Nn_in mid in vss vss nmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv2} $ 4 fins for spacing mismatch

* Output stage
Np_out out mid vdd vdd pmos_rvt nfin=24 l=20n asej=2.88e-14 adej=2.88e-14 psej=2.11e-06 pdej=2.11e-06 delvtrand={dv3} $ 40 ps edges into 36 fF at tt
Nn_out out mid vss vss nmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv4} $ matches the pull-up

* Wire loads
Cw_mid mid vss {0.15e-15*cap_scale}

.ends dll_phase_buf
