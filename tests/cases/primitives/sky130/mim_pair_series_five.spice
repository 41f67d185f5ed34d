* mim_pair_series with five units
.subckt mim_pair_series a1 a2 am b1 b2 bm
XC1 a1 am sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC2 a2 am sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC3 b1 bm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC4 b2 bm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC5 a1 am sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
