* Line delay cell

.subckt dll_delay_cell in_t in_c out_t out_c c0 c1 c2 c3 c4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0

* Rail inverters
* The pull-downs are LVT to bring code 0 under one period at ss.
Np_t out_t in_c vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv1} $ 4 fins for spacing mismatch
Nn_t out_t in_c vss vss nmos_lvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv2} $ 4 fins for spacing mismatch, LVT for code 0 at ss
Np_c out_c in_t vdd vdd pmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv3} $ 4 fins for spacing mismatch
Nn_c out_c in_t vss vss nmos_lvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv4} $ 4 fins for spacing mismatch, LVT for code 0 at ss

* Keepers
Nkp_t out_t out_c vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv5} $ 1 fin, a quarter of the rail drive
Nkn_t out_t out_c vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv6} $ 1 fin, a quarter of the rail drive
Nkp_c out_c out_t vdd vdd pmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv7} $ 1 fin, a quarter of the rail drive
Nkn_c out_c out_t vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv8} $ 1 fin, a quarter of the rail drive

* Each load hangs on the rail with its switch at the foot, so a load that is in stays linear over the
* whole swing. A released plate floats, and it clamps below vss once on its rail's next fall, which slows that edge.

* A plate is reached through its switch, so a slow edge sees more of it than a fast one. Bits 0 to 3 hold 0.5 to
* 0.64 fF of plate a switch fin, so their steps grow alike as the edges slow along the codes and every carry stays
* within about 1.5 fine units of the mean step. Bit 4 sets the 15 to 16 carry alone and takes 5 fins, because every fin adds junction
* to code 0. Each plate is trimmed on the measured carries, so that its step (in less out, with the switch junction
* and the 0.15 fF net) is binary at tt, ss and ff. Every plate was then raised by 5% with the LVT pull-downs,
* which keeps the ff maximum above 410 ps. The faster falls see less of bit 4's plate through its switch, so
* bit 4 takes 1.2% more on top to hold the 15 to 16 carry.

* Coarse bank, true rail
Cc0_t out_t pc0_t {0.6216e-15*cap_scale} $ sets the coarse step, about 21 fine units
Nsc0_t pc0_t c0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv9} $ 1 fin, least junction
Cc1_t out_t pc1_t {1.116e-15*cap_scale} $ 2 x bit 0's step with its own junction and net, trimmed on the carries
Nsc1_t pc1_t c1 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dv10} $ 2 fins, bit 0's plate per fin
Cc2_t out_t pc2_t {2.111e-15*cap_scale} $ 4 x bit 0's step, trimmed on the carries
Nsc2_t pc2_t c2 vss vss nmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv11} $ 4 fins, bit 0's plate per fin
Cc3_t out_t pc3_t {4.056e-15*cap_scale} $ 8 x bit 0's step, trimmed on the carries
Nsc3_t pc3_t c3 vss vss nmos_rvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-07 pdej=5.28e-07 delvtrand={dv12} $ 6 fins, near bit 0's plate per fin
Cc4_t out_t pc4_t {8.2e-15*cap_scale} $ 16 x bit 0's step, trimmed on the 15 to 16 carry
Nsc4_t pc4_t c4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv13} $ 5 fins, limits the bank's junction at code 0

* Coarse bank, complement rail
Cc0_c out_c pc0_c {0.6216e-15*cap_scale} $ sets the coarse step, about 21 fine units
Nsc0_c pc0_c c0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv14} $ 1 fin, least junction
Cc1_c out_c pc1_c {1.116e-15*cap_scale} $ 2 x bit 0's step with its own junction and net, trimmed on the carries
Nsc1_c pc1_c c1 vss vss nmos_rvt nfin=2 l=20n asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dv15} $ 2 fins, bit 0's plate per fin
Cc2_c out_c pc2_c {2.111e-15*cap_scale} $ 4 x bit 0's step, trimmed on the carries
Nsc2_c pc2_c c2 vss vss nmos_rvt nfin=4 l=20n asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 delvtrand={dv16} $ 4 fins, bit 0's plate per fin
Cc3_c out_c pc3_c {4.056e-15*cap_scale} $ 8 x bit 0's step, trimmed on the carries
Nsc3_c pc3_c c3 vss vss nmos_rvt nfin=6 l=20n asej=7.2e-15 adej=7.2e-15 psej=5.28e-07 pdej=5.28e-07 delvtrand={dv17} $ 6 fins, near bit 0's plate per fin
Cc4_c out_c pc4_c {8.2e-15*cap_scale} $ 16 x bit 0's step, trimmed on the 15 to 16 carry
Nsc4_c pc4_c c4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv18} $ 5 fins, limits the bank's junction at code 0

* Fine loads, true rail
Cf0_t out_t pft0 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf0_t pft0 ft0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv19} $ 1 fin, least junction
Cf1_t out_t pft1 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf1_t pft1 ft1 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv20} $ 1 fin, least junction
Cf2_t out_t pft2 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf2_t pft2 ft2 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv21} $ 1 fin, least junction
Cf3_t out_t pft3 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf3_t pft3 ft3 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv22} $ 1 fin, least junction
Cf4_t out_t pft4 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf4_t pft4 ft4 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv23} $ 1 fin, least junction
Cf5_t out_t pft5 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf5_t pft5 ft5 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv24} $ 1 fin, least junction
Cf6_t out_t pft6 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf6_t pft6 ft6 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv25} $ 1 fin, least junction
Cf7_t out_t pft7 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf7_t pft7 ft7 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv26} $ 1 fin, least junction

* Fine loads, complement rail
Cf0_c out_c pfc0 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf0_c pfc0 fc0 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv27} $ 1 fin, least junction
Cf1_c out_c pfc1 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf1_c pfc1 fc1 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv28} $ 1 fin, least junction
Cf2_c out_c pfc2 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf2_c pfc2 fc2 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv29} $ 1 fin, least junction
Cf3_c out_c pfc3 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf3_c pfc3 fc3 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv30} $ 1 fin, least junction
Cf4_c out_c pfc4 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf4_c pfc4 fc4 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv31} $ 1 fin, least junction
Cf5_c out_c pfc5 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf5_c pfc5 fc5 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv32} $ 1 fin, least junction
Cf6_c out_c pfc6 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf6_c pfc6 fc6 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv33} $ 1 fin, least junction
Cf7_c out_c pfc7 {0.1827e-15*cap_scale} $ sets the fine range, 5% up with the coarse plates
Nsf7_c pfc7 fc7 vss vss nmos_rvt nfin=1 l=20n asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 delvtrand={dv34} $ 1 fin, least junction

* Wire loads
Cw_out_t out_t vss {0.15e-15*cap_scale}
Cw_out_c out_c vss {0.15e-15*cap_scale}
Cw_pc0_t pc0_t vss {0.15e-15*cap_scale}
Cw_pc1_t pc1_t vss {0.15e-15*cap_scale}
Cw_pc2_t pc2_t vss {0.15e-15*cap_scale}
Cw_pc3_t pc3_t vss {0.15e-15*cap_scale}
Cw_pc4_t pc4_t vss {0.15e-15*cap_scale}
Cw_pc0_c pc0_c vss {0.15e-15*cap_scale}
Cw_pc1_c pc1_c vss {0.15e-15*cap_scale}
Cw_pc2_c pc2_c vss {0.15e-15*cap_scale}
Cw_pc3_c pc3_c vss {0.15e-15*cap_scale}
Cw_pc4_c pc4_c vss {0.15e-15*cap_scale}
Cw_pft0 pft0 vss {0.15e-15*cap_scale}
Cw_pft1 pft1 vss {0.15e-15*cap_scale}
Cw_pft2 pft2 vss {0.15e-15*cap_scale}
Cw_pft3 pft3 vss {0.15e-15*cap_scale}
Cw_pft4 pft4 vss {0.15e-15*cap_scale}
Cw_pft5 pft5 vss {0.15e-15*cap_scale}
Cw_pft6 pft6 vss {0.15e-15*cap_scale}
Cw_pft7 pft7 vss {0.15e-15*cap_scale}
Cw_pfc0 pfc0 vss {0.15e-15*cap_scale}
Cw_pfc1 pfc1 vss {0.15e-15*cap_scale}
Cw_pfc2 pfc2 vss {0.15e-15*cap_scale}
Cw_pfc3 pfc3 vss {0.15e-15*cap_scale}
Cw_pfc4 pfc4 vss {0.15e-15*cap_scale}
Cw_pfc5 pfc5 vss {0.15e-15*cap_scale}
Cw_pfc6 pfc6 vss {0.15e-15*cap_scale}
Cw_pfc7 pfc7 vss {0.15e-15*cap_scale}

.ends dll_delay_cell
