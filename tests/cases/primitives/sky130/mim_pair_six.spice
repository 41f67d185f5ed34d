* mim_pair with three units a side
.subckt mim_pair ta ba tb bb
XC1 ta ba sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC2 tb bb sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC3 ta ba sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC4 tb bb sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC5 ta ba sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XC6 tb bb sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
