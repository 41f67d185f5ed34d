* resistor_array with three units for rc
.subckt resistor_array ra1 ra2 rb1 rb2 rc1 rc2 b
XA1 ra1 ra2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XA2 ra1 ra2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XB1 rb1 rb2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XB2 rb1 rb2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XC1 rc1 rc2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XC2 rc1 rc2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XC3 rc1 rc2 b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XD2 b b b sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
.ends
