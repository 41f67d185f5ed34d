* current_mirror_n whose units are too narrow for four tracks over the diffusion
.subckt current_mirror_n in out s b
XR1 in in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XR2 in in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XO1 out in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XO2 out in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XO3 out in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XO4 out in s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XD1 b b b b sg13_hv_nmos w=1u l=1u ng=1 m=1
XD2 b b b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
