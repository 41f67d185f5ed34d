* current_mirror_p with three reference and two output units
.subckt current_mirror_p in out s b
XR1 in in s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XR2 in in s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XR3 in in s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XO1 out in s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XO2 out in s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XD1 b b b b sg13_hv_pmos w=2u l=1u ng=1 m=1
XD2 b b b b sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
