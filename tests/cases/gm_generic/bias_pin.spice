** a cell with a port that the gm bench does not drive
.subckt bias_pin inp inn outp outn vcm vdd vss vsub ibias
XR1 outp outn vss sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
.ends
