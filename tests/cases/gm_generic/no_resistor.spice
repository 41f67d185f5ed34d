** a cell with no res_xhigh_po, beside one that has it
.subckt no_resistor inp inn outp outn vcm vdd vss vsub
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 outn inn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends
.subckt other a b sub
XR1 a b sub sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
.ends
