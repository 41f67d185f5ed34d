* resistor_string of four units and two dummies at L = 0.505 um
.subckt resistor_string t0 t1 t2 t3 t4 b
*.PININFO t0:B t1:B t2:B t3:B t4:B b:B
XR1 t1 t0 b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
XR2 t1 t2 b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
XR3 t3 t2 b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
XR4 t3 t4 b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
XD2 b b b sky130_fd_pr__res_xhigh_po_0p69 L=0.505 mult=1 m=1
.ends
