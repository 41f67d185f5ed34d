* the line shapes of signoff extract, flat, with wiring capacitance
.subckt extracted inp inn outp outn vcm vdd vss vsub
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.34
X2 outn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=2
X3 ra net_112_5_37_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.34
X4 da vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 net_112_5_37_17 rb vss sky130_fd_pr__res_xhigh_po_1p41 l=2.5
X6 x vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=172.202 ps=1.3036k w=0.42 l=8
X7 rb vcm vss sky130_fd_pr__res_xhigh_po w=1 l=3
X8 rc prc sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 cr1 cr2 9.49056e-15
Cw1 vdd vsub 9.45202e-12
Cw2 vss ra 5.36117e-14
.ends extracted
