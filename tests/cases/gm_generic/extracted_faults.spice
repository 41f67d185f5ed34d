* extracted line shapes that the check must refuse, one cell each
.subckt no_resistor inp inn outp outn vcm vdd vss vsub
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 da vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 outp vss 9.49056e-15
.ends no_resistor
.subckt r_card inp inn outp outn vcm vdd vss vsub
R0 ra rb sky130_fd_pr__res_xhigh_po_0p69 l=1.34
Cw0 ra vss 9.49056e-15
.ends r_card
.subckt unknown_width inp inn outp outn vcm vdd vss vsub
X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p70 l=1.34
.ends unknown_width
.subckt missing_length inp inn outp outn vcm vdd vss vsub
X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69
.ends missing_length
.subckt garbled_length inp inn outp outn vcm vdd vss vsub
X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3.4
.ends garbled_length
.subckt zero_length inp inn outp outn vcm vdd vss vsub
X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p69 l=0
.ends zero_length
.subckt wrong_width inp inn outp outn vcm vdd vss vsub
X0 ra rb vss sky130_fd_pr__res_xhigh_po_0p69 l=1.34 w=1
.ends wrong_width
