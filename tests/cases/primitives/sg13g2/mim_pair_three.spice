* mim_pair with three units
.subckt mim_pair ta ba tb bb
XC1 ta ba cap_cmim w=4u l=4u m=1
XC2 tb bb cap_cmim w=4u l=4u m=1
XC3 ta ba cap_cmim w=4u l=4u m=1
.ends
