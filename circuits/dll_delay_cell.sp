* Line delay cell

.subckt dll_delay_cell in_t in_c out_t out_c c0 c1 c2 c3 c4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vdd vss
+ dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0 dv9=0 dv10=0 dv11=0 dv12=0
+ dv13=0 dv14=0 dv15=0 dv16=0 dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
+ dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0 dv33=0 dv34=0

* Rail inverters
* Every device, plate and junction of the cell is five times the first cut, so the cell's own RC and range stay
* while the threshold sigma of each device falls by the square root of five. The pull-downs are LVT to bring
* code 0 under one period at ss.
Np_t out_t in_c vdd vdd pmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv1} $ 20 fins for spacing mismatch
Nn_t out_t in_c vss vss nmos_lvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv2} $ 20 fins for spacing mismatch, LVT for code 0 at ss
Np_c out_c in_t vdd vdd pmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv3} $ 20 fins for spacing mismatch
Nn_c out_c in_t vss vss nmos_lvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv4} $ 20 fins for spacing mismatch, LVT for code 0 at ss

* Keepers
Nkp_t out_t out_c vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv5} $ 5 fins, a quarter of the rail drive
Nkn_t out_t out_c vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv6} $ 5 fins, a quarter of the rail drive
Nkp_c out_c out_t vdd vdd pmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv7} $ 5 fins, a quarter of the rail drive
Nkn_c out_c out_t vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv8} $ 5 fins, a quarter of the rail drive

* Each load hangs on the rail with its switch at the foot, so a load that is in stays linear over the
* whole swing. A released plate floats, and it clamps below vss once on its rail's next fall, which slows that edge.

* A plate is reached through its switch, so a slow edge sees more of it than a fast one. Each bit's step (in less
* out, with the switch junction and the 0.15 fF net) is trimmed to its binary weight. The net stays 0.15 fF while
* the plates and junctions grew fivefold, so bits 1 to 4 and the fine plate were trimmed again to keep the first
* cut's steps on a chain of cells: bits 1 to 4 take 6.5 to 18% more than five times the first cut, and the fine
* plate 17% less. Bit 4 sets the 15 to 16 carry alone and takes 25 fins, because every fin adds junction to code 0.

* Coarse bank, true rail
Cc0_t out_t pc0_t {3.108e-15*cap_scale} $ sets the coarse step, about 21 fine units
Nsc0_t pc0_t c0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv9} $ 5 fins, least junction
Cc1_t out_t pc1_t {5.943e-15*cap_scale} $ 2 x bit 0's step with its own junction and net, trimmed on the carries
Nsc1_t pc1_t c1 vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv10} $ 10 fins, bit 0's plate per fin
Cc2_t out_t pc2_t {11.75e-15*cap_scale} $ 4 x bit 0's step, trimmed on the carries
Nsc2_t pc2_t c2 vss vss nmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv11} $ 20 fins, bit 0's plate per fin
Cc3_t out_t pc3_t {23.2e-15*cap_scale} $ 8 x bit 0's step, trimmed on the carries
Nsc3_t pc3_t c3 vss vss nmos_rvt nfin=30 l=20n asej=3.6e-14 adej=3.6e-14 psej=2.64e-06 pdej=2.64e-06 delvtrand={dv12} $ 30 fins, near bit 0's plate per fin
Cc4_t out_t pc4_t {48.34e-15*cap_scale} $ 16 x bit 0's step, trimmed on the 15 to 16 carry
Nsc4_t pc4_t c4 vss vss nmos_rvt nfin=25 l=20n asej=3e-14 adej=3e-14 psej=2.2e-06 pdej=2.2e-06 delvtrand={dv13} $ 25 fins, limits the bank's junction at code 0

* Coarse bank, complement rail
Cc0_c out_c pc0_c {3.108e-15*cap_scale} $ sets the coarse step, about 21 fine units
Nsc0_c pc0_c c0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv14} $ 5 fins, least junction
Cc1_c out_c pc1_c {5.943e-15*cap_scale} $ 2 x bit 0's step with its own junction and net, trimmed on the carries
Nsc1_c pc1_c c1 vss vss nmos_rvt nfin=10 l=20n asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 delvtrand={dv15} $ 10 fins, bit 0's plate per fin
Cc2_c out_c pc2_c {11.75e-15*cap_scale} $ 4 x bit 0's step, trimmed on the carries
Nsc2_c pc2_c c2 vss vss nmos_rvt nfin=20 l=20n asej=2.4e-14 adej=2.4e-14 psej=1.76e-06 pdej=1.76e-06 delvtrand={dv16} $ 20 fins, bit 0's plate per fin
Cc3_c out_c pc3_c {23.2e-15*cap_scale} $ 8 x bit 0's step, trimmed on the carries
Nsc3_c pc3_c c3 vss vss nmos_rvt nfin=30 l=20n asej=3.6e-14 adej=3.6e-14 psej=2.64e-06 pdej=2.64e-06 delvtrand={dv17} $ 30 fins, near bit 0's plate per fin
Cc4_c out_c pc4_c {48.34e-15*cap_scale} $ 16 x bit 0's step, trimmed on the 15 to 16 carry
Nsc4_c pc4_c c4 vss vss nmos_rvt nfin=25 l=20n asej=3e-14 adej=3e-14 psej=2.2e-06 pdej=2.2e-06 delvtrand={dv18} $ 25 fins, limits the bank's junction at code 0

* Fine loads, true rail
Cf0_t out_t pft0 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf0_t pft0 ft0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv19} $ 5 fins, the first cut's fin times five
Cf1_t out_t pft1 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf1_t pft1 ft1 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv20} $ 5 fins, the first cut's fin times five
Cf2_t out_t pft2 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf2_t pft2 ft2 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv21} $ 5 fins, the first cut's fin times five
Cf3_t out_t pft3 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf3_t pft3 ft3 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv22} $ 5 fins, the first cut's fin times five
Cf4_t out_t pft4 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf4_t pft4 ft4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv23} $ 5 fins, the first cut's fin times five
Cf5_t out_t pft5 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf5_t pft5 ft5 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv24} $ 5 fins, the first cut's fin times five
Cf6_t out_t pft6 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf6_t pft6 ft6 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv25} $ 5 fins, the first cut's fin times five
Cf7_t out_t pft7 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf7_t pft7 ft7 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv26} $ 5 fins, the first cut's fin times five

* Fine loads, complement rail
Cf0_c out_c pfc0 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf0_c pfc0 fc0 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv27} $ 5 fins, the first cut's fin times five
Cf1_c out_c pfc1 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf1_c pfc1 fc1 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv28} $ 5 fins, the first cut's fin times five
Cf2_c out_c pfc2 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf2_c pfc2 fc2 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv29} $ 5 fins, the first cut's fin times five
Cf3_c out_c pfc3 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf3_c pfc3 fc3 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv30} $ 5 fins, the first cut's fin times five
Cf4_c out_c pfc4 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf4_c pfc4 fc4 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv31} $ 5 fins, the first cut's fin times five
Cf5_c out_c pfc5 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf5_c pfc5 fc5 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv32} $ 5 fins, the first cut's fin times five
Cf6_c out_c pfc6 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf6_c pfc6 fc6 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv33} $ 5 fins, the first cut's fin times five
Cf7_c out_c pfc7 {0.7619e-15*cap_scale} $ sets the fine unit, about a 21st of the coarse step
Nsf7_c pfc7 fc7 vss vss nmos_rvt nfin=5 l=20n asej=6e-15 adej=6e-15 psej=4.4e-07 pdej=4.4e-07 delvtrand={dv34} $ 5 fins, the first cut's fin times five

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
