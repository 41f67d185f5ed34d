* resistor_string whose dummy XD1 is longer than the units
.subckt resistor_string t0 t1 t2 t3 t4 b
XR1 t1 t0 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XR2 t1 t2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XR3 t3 t2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XR4 t3 t4 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 L=8.2 mult=1 m=1
XD2 b b b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
.ends
