* diff_pair with a .param card inside, which the netlister never writes there
.subckt diff_pair da db ga gb s b
XA1 da ga s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.param wide=2.6
XB1 db gb s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.ends
