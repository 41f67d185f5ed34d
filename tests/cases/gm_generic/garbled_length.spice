** res_xhigh_po with a length that is no number
.subckt garbled_length inp inn outp outn vcm vdd vss vsub
XR1 outp outn vss sky130_fd_pr__res_xhigh_po_0p69 L=4.1.3 mult=1 m=1
.ends
