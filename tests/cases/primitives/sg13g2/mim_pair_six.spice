* mim_pair with three units a side
.subckt mim_pair ta ba tb bb
XC1 ta ba cap_cmim w=4u l=4u m=1
XC2 tb bb cap_cmim w=4u l=4u m=1
XC3 ta ba cap_cmim w=4u l=4u m=1
XC4 tb bb cap_cmim w=4u l=4u m=1
XC5 ta ba cap_cmim w=4u l=4u m=1
XC6 tb bb cap_cmim w=4u l=4u m=1
.ends
