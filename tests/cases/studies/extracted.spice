* feedforward_ota, extracted by Magic
.subckt feedforward_ota inp inn outp outn vcm vdd vss vsub
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=172.202 ps=1.3036k w=20 l=0.5
X1 ncm n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
Cw188 inp net_106_89_40_51 8.826e-17
Cw192 inp ra 2.50828e-15
Cw193 inp rb 2.13515e-15
Cw197 inp vss 3.35796e-14
Cw366 ra rb 6.66468e-15
Cw104 da inp 4.8542e-15
Cw131 db inp 3.5795e-16
.ends feedforward_ota
