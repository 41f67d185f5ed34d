* current_mirror_p with three reference and two output units
.subckt current_mirror_p in out s b
XR1 in in s b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XR2 in in s b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XR3 in in s b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XO1 out in s b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XO2 out in s b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XD1 b b b b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
XD2 b b b b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
.ends
