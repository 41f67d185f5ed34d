v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -50 0 -30 {lab=ra1}
N 0 30 0 50 {lab=ra2}
N 280 -50 280 -30 {lab=ra1}
N 280 30 280 50 {lab=ra2}
N 560 -50 560 -30 {lab=rb1}
N 560 30 560 50 {lab=rb2}
N 840 -50 840 -30 {lab=rb1}
N 840 30 840 50 {lab=rb2}
N 1120 -50 1120 -30 {lab=rc1}
N 1120 30 1120 50 {lab=rc2}
N 1400 -50 1400 -30 {lab=rc1}
N 1400 30 1400 50 {lab=rc2}
N 0 150 0 170 {lab=b}
N 0 230 0 250 {lab=b}
N 280 150 280 170 {lab=b}
N 280 230 280 250 {lab=b}
C {devices/iopin.sym} -220 -40 0 0 {name=p1 lab=ra1 sim_pinnumber=1}
C {devices/iopin.sym} -220 -10 0 0 {name=p2 lab=ra2 sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=rb1 sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=rb2 sim_pinnumber=4}
C {devices/iopin.sym} -220 80 0 0 {name=p5 lab=rc1 sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=rc2 sim_pinnumber=6}
C {devices/iopin.sym} -220 140 0 0 {name=p7 lab=b sim_pinnumber=7}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=A1
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=ra1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=ra2}
C {sg13g2_pr/rhigh.sym} 280 0 0 0 {name=A2
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l3 lab=ra1}
C {devices/lab_pin.sym} 280 50 0 1 {name=l4 lab=ra2}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=B1
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l5 lab=rb1}
C {devices/lab_pin.sym} 560 50 0 1 {name=l6 lab=rb2}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=B2
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l7 lab=rb1}
C {devices/lab_pin.sym} 840 50 0 1 {name=l8 lab=rb2}
C {sg13g2_pr/rhigh.sym} 1120 0 0 0 {name=C1
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l9 lab=rc1}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l10 lab=rc2}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=C2
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l11 lab=rc1}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l12 lab=rc2}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=D1
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 150 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 0 250 0 1 {name=l14 lab=b}
C {sg13g2_pr/rhigh.sym} 280 200 0 0 {name=D2
w=1u
l=5u
model=rhigh
body=b
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 150 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 280 250 0 1 {name=l16 lab=b}
