** res_xhigh_po under every name, one level down as well
.subckt units a b sub
XRU1 a b sub sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1
.ends
.subckt every_width inp inn outp outn vcm vdd vss vsub
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XR1 outp n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=4.1 mult=1 m=1
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 L=4.1 mult=1 m=1
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_1p41 L=4.1 mult=1 m=1
XR4 n3 n4 vss sky130_fd_pr__res_xhigh_po_2p85 L=4.1 mult=1 m=1
XR5 n4 n5 vss sky130_fd_pr__res_xhigh_po_5p73
+ L=4.1 mult=1 m=1
XR6 n5 outn vss sky130_fd_pr__res_xhigh_po W=1 L=3 mult=1 m=1
XU1 vcm vdd vss units
.ends
