* sg13g2 diff_pair whose XA1 width is nan micrometres
.subckt diff_pair da db ga gb s b
XA1 da ga s b sg13_hv_nmos w=nanu l=2u ng=1 m=1
XB1 db gb s b sg13_hv_nmos w=2.6u l=2u ng=1 m=1
.ends
