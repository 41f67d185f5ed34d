v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -50 0 -30 {lab=t1}
N 0 30 0 50 {lab=t0}
N 280 -50 280 -30 {lab=t1}
N 280 30 280 50 {lab=t2}
N 560 -50 560 -30 {lab=t3}
N 560 30 560 50 {lab=t2}
N 840 -50 840 -30 {lab=t3}
N 840 30 840 50 {lab=t4}
N 0 150 0 170 {lab=b}
N 0 230 0 250 {lab=b}
N 280 150 280 170 {lab=b}
N 280 230 280 250 {lab=b}
C {devices/iopin.sym} -220 -40 0 0 {name=p1 lab=t0 sim_pinnumber=1}
C {devices/iopin.sym} -220 -10 0 0 {name=p2 lab=t1 sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=t2 sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=t3 sim_pinnumber=4}
C {devices/iopin.sym} -220 80 0 0 {name=p5 lab=t4 sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=b sim_pinnumber=6}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=t1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=t0}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R2
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l3 lab=t1}
C {devices/lab_pin.sym} 280 50 0 1 {name=l4 lab=t2}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R3
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l5 lab=t3}
C {devices/lab_pin.sym} 560 50 0 1 {name=l6 lab=t2}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R4
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l7 lab=t3}
C {devices/lab_pin.sym} 840 50 0 1 {name=l8 lab=t4}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=D1
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 150 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 0 250 0 1 {name=l10 lab=b}
C {sg13g2_pr/rppd.sym} 280 200 0 0 {name=D2
w=1u
l=10u
model=rppd
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 150 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 280 250 0 1 {name=l12 lab=b}
