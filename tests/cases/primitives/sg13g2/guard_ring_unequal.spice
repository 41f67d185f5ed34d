* guard_ring whose B side is narrower and shorter than its A side
.subckt guard_ring da db ga gb s vss iso vsub
XA1 da ga s vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XA2 da ga s vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XB1 db gb s vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XB2 db gb s vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XD1 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD2 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD3 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD4 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD5 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD6 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD7 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD8 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD9 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD10 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD11 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
XD12 vss vss vss vss sg13_hv_nmos w=2.6u l=2u ng=1 m=1
.ends
