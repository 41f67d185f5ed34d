v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=s}
N 20 30 20 50 {lab=in}
N 20 0 140 0 {lab=b}
N 300 -50 300 -30 {lab=s}
N 300 30 300 50 {lab=in}
N 300 0 420 0 {lab=b}
N 580 -50 580 -30 {lab=s}
N 580 30 580 50 {lab=out}
N 580 0 700 0 {lab=b}
N 860 -50 860 -30 {lab=s}
N 860 30 860 50 {lab=out}
N 860 0 980 0 {lab=b}
N 1140 -50 1140 -30 {lab=s}
N 1140 30 1140 50 {lab=out}
N 1140 0 1260 0 {lab=b}
N 1420 -50 1420 -30 {lab=s}
N 1420 30 1420 50 {lab=out}
N 1420 0 1540 0 {lab=b}
N 20 150 20 170 {lab=b}
N 20 230 20 250 {lab=b}
N 20 200 140 200 {lab=b}
N 300 150 300 170 {lab=b}
N 300 230 300 250 {lab=b}
N 300 200 420 200 {lab=b}
C {devices/ipin.sym} -260 -40 0 0 {name=p1 lab=in sim_pinnumber=1}
C {devices/opin.sym} -220 -10 0 0 {name=p2 lab=out sim_pinnumber=2}
C {devices/iopin.sym} -220 20 0 0 {name=p3 lab=s sim_pinnumber=3}
C {devices/iopin.sym} -220 50 0 0 {name=p4 lab=b sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=R1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=R2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l6 lab=s}
C {devices/lab_pin.sym} 300 50 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=O1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l10 lab=s}
C {devices/lab_pin.sym} 580 50 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=O2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l14 lab=s}
C {devices/lab_pin.sym} 860 50 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=O3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l18 lab=s}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=O4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=in}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l22 lab=s}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l24 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=D1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l26 lab=b}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 140 200 0 1 {name=l28 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 200 0 0 {name=D2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 200 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 300 150 0 1 {name=l30 lab=b}
C {devices/lab_pin.sym} 300 250 0 1 {name=l31 lab=b}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=b}
