* guard_ring whose B side is narrower and shorter than its A side
.subckt guard_ring da db ga gb s vss iso vsub
XA1 da ga s vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XA2 da ga s vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XB1 db gb s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XB2 db gb s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD4 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD5 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD6 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD7 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD8 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD9 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD10 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD11 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XD12 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.ends
