v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -50 0 -30 {lab=ra2}
N 0 30 0 50 {lab=ra1}
N -60 0 -20 0 {lab=b}
N 280 -50 280 -30 {lab=ra2}
N 280 30 280 50 {lab=ra1}
N 220 0 260 0 {lab=b}
N 560 -50 560 -30 {lab=rb2}
N 560 30 560 50 {lab=rb1}
N 500 0 540 0 {lab=b}
N 840 -50 840 -30 {lab=rb2}
N 840 30 840 50 {lab=rb1}
N 780 0 820 0 {lab=b}
N 1120 -50 1120 -30 {lab=rc2}
N 1120 30 1120 50 {lab=rc1}
N 1060 0 1100 0 {lab=b}
N 1400 -50 1400 -30 {lab=rc2}
N 1400 30 1400 50 {lab=rc1}
N 1340 0 1380 0 {lab=b}
N 0 150 0 170 {lab=b}
N 0 230 0 250 {lab=b}
N -60 200 -20 200 {lab=b}
N 280 150 280 170 {lab=b}
N 280 230 280 250 {lab=b}
N 220 200 260 200 {lab=b}
C {devices/iopin.sym} -220 -40 0 0 {name=p1 lab=ra1 sim_pinnumber=1}
C {devices/iopin.sym} -220 -10 0 0 {name=p2 lab=ra2 sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=rb1 sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=rb2 sim_pinnumber=4}
C {devices/iopin.sym} -220 80 0 0 {name=p5 lab=rc1 sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=rc2 sim_pinnumber=6}
C {devices/iopin.sym} -220 140 0 0 {name=p7 lab=b sim_pinnumber=7}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=A1
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=ra2}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=ra1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 280 0 0 0 {name=A2
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l4 lab=ra2}
C {devices/lab_pin.sym} 280 50 0 1 {name=l5 lab=ra1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 0 0 0 {name=B1
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l7 lab=rb2}
C {devices/lab_pin.sym} 560 50 0 1 {name=l8 lab=rb1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 840 0 0 0 {name=B2
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l10 lab=rb2}
C {devices/lab_pin.sym} 840 50 0 1 {name=l11 lab=rb1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 0 0 0 {name=C1
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l13 lab=rc2}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l14 lab=rc1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 0 0 0 {name=C2
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l16 lab=rc2}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l17 lab=rc1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 200 0 0 {name=D1
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 150 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 0 250 0 1 {name=l20 lab=b}
C {devices/lab_pin.sym} -60 200 0 0 {name=l21 lab=b}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 280 200 0 0 {name=D2
L=4.1
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 280 150 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 280 250 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=b}
