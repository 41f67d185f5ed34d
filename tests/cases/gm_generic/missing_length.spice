** res_xhigh_po with no length
.subckt missing_length inp inn outp outn vcm vdd vss vsub
XR1 outp outn vss sky130_fd_pr__res_xhigh_po_0p69 mult=1 m=1
.ends
