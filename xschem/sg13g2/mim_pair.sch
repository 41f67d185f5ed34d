v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -50 0 -30 {lab=ta}
N 0 30 0 50 {lab=ba}
N 280 -50 280 -30 {lab=ta}
N 280 30 280 50 {lab=ba}
N 560 -50 560 -30 {lab=tb}
N 560 30 560 50 {lab=bb}
N 840 -50 840 -30 {lab=tb}
N 840 30 840 50 {lab=bb}
C {devices/iopin.sym} -220 -40 0 0 {name=p1 lab=ta sim_pinnumber=1}
C {devices/iopin.sym} -220 -10 0 0 {name=p2 lab=ba sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=tb sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=bb sim_pinnumber=4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=ta}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=ba}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C2
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l3 lab=ta}
C {devices/lab_pin.sym} 280 50 0 1 {name=l4 lab=ba}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C3
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l5 lab=tb}
C {devices/lab_pin.sym} 560 50 0 1 {name=l6 lab=bb}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C4
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l7 lab=tb}
C {devices/lab_pin.sym} 840 50 0 1 {name=l8 lab=bb}
