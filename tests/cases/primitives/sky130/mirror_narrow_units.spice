* current_mirror_n whose units are too narrow for four tracks over the diffusion
.subckt current_mirror_n in out s b
XR1 in in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XR2 in in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XO1 out in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XO2 out in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XO3 out in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XO4 out in s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XD1 b b b b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XD2 b b b b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
