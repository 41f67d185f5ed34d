** a fixed-width res_xhigh_po given another width
.subckt wrong_width inp inn outp outn vcm vdd vss vsub
XR1 outp outn vss sky130_fd_pr__res_xhigh_po_0p69 W=1 L=4.1 mult=1 m=1
.ends
