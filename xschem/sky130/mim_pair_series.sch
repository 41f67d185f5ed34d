v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -50 0 -30 {lab=a1}
N 0 30 0 50 {lab=am}
N 280 -50 280 -30 {lab=a2}
N 280 30 280 50 {lab=am}
N 560 -50 560 -30 {lab=b1}
N 560 30 560 50 {lab=bm}
N 840 -50 840 -30 {lab=b2}
N 840 30 840 50 {lab=bm}
C {devices/iopin.sym} -220 -40 0 0 {name=p1 lab=a1 sim_pinnumber=1}
C {devices/iopin.sym} -220 -10 0 0 {name=p2 lab=a2 sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=am sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=b1 sim_pinnumber=4}
C {devices/iopin.sym} -220 80 0 0 {name=p5 lab=b2 sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=bm sim_pinnumber=6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=am}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=C2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l3 lab=a2}
C {devices/lab_pin.sym} 280 50 0 1 {name=l4 lab=am}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C3
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l5 lab=b1}
C {devices/lab_pin.sym} 560 50 0 1 {name=l6 lab=bm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C4
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l7 lab=b2}
C {devices/lab_pin.sym} 840 50 0 1 {name=l8 lab=bm}
