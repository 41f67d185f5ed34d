* mim_pair_series with three units
.subckt mim_pair_series a1 a2 am b1 b2 bm
XC1 a1 am cap_cmim w=4u l=4u m=1
XC2 a2 am cap_cmim w=4u l=4u m=1
XC3 b1 bm cap_cmim w=4u l=4u m=1
.ends
