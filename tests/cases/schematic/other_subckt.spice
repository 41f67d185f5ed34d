* a netlist whose other subcircuit holds an M card, before a plain diff_pair
.subckt other a b
M1 a b a a sky130_fd_pr__nfet_01v8 L=2 W=2.6
.ends
.subckt diff_pair da db ga gb s b
XA1 da ga s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XB1 db gb s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.ends
