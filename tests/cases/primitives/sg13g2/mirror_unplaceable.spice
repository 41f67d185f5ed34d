* current_mirror_n with one reference and one output unit
.subckt current_mirror_n in out s b
XR1 in in s b sg13_hv_nmos w=2u l=1u ng=1 m=1
XO1 out in s b sg13_hv_nmos w=2u l=1u ng=1 m=1
XD1 b b b b sg13_hv_nmos w=2u l=1u ng=1 m=1
XD2 b b b b sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
