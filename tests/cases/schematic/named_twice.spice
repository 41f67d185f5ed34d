* diff_pair whose second XA line repeats the name XA1
.subckt diff_pair da db ga gb s b
XA1 da ga s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XA1 da ga s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XB1 db gb s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XB2 db gb s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.ends
