* diff_pair with three units a side
.subckt diff_pair da db ga gb s b
XA1 da ga s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XA2 da ga s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XA3 da ga s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XB1 db gb s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XB2 db gb s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XB3 db gb s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD1 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD2 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD3 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD4 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD5 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD6 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD7 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD8 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD9 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD10 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD11 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD12 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD13 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD14 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD15 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD16 b b b b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
.ends
