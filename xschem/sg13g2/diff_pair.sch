v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=da}
N 20 30 20 50 {lab=s}
N 20 0 140 0 {lab=b}
N 300 -50 300 -30 {lab=da}
N 300 30 300 50 {lab=s}
N 300 0 420 0 {lab=b}
N 580 -50 580 -30 {lab=da}
N 580 30 580 50 {lab=s}
N 580 0 700 0 {lab=b}
N 860 -50 860 -30 {lab=da}
N 860 30 860 50 {lab=s}
N 860 0 980 0 {lab=b}
N 1140 -50 1140 -30 {lab=db}
N 1140 30 1140 50 {lab=s}
N 1140 0 1260 0 {lab=b}
N 1420 -50 1420 -30 {lab=db}
N 1420 30 1420 50 {lab=s}
N 1420 0 1540 0 {lab=b}
N 1700 -50 1700 -30 {lab=db}
N 1700 30 1700 50 {lab=s}
N 1700 0 1820 0 {lab=b}
N 1980 -50 1980 -30 {lab=db}
N 1980 30 1980 50 {lab=s}
N 1980 0 2100 0 {lab=b}
N 20 150 20 170 {lab=b}
N 20 230 20 250 {lab=b}
N 20 200 140 200 {lab=b}
N 300 150 300 170 {lab=b}
N 300 230 300 250 {lab=b}
N 300 200 420 200 {lab=b}
N 580 150 580 170 {lab=b}
N 580 230 580 250 {lab=b}
N 580 200 700 200 {lab=b}
N 860 150 860 170 {lab=b}
N 860 230 860 250 {lab=b}
N 860 200 980 200 {lab=b}
N 1140 150 1140 170 {lab=b}
N 1140 230 1140 250 {lab=b}
N 1140 200 1260 200 {lab=b}
N 1420 150 1420 170 {lab=b}
N 1420 230 1420 250 {lab=b}
N 1420 200 1540 200 {lab=b}
N 1700 150 1700 170 {lab=b}
N 1700 230 1700 250 {lab=b}
N 1700 200 1820 200 {lab=b}
N 1980 150 1980 170 {lab=b}
N 1980 230 1980 250 {lab=b}
N 1980 200 2100 200 {lab=b}
N 20 350 20 370 {lab=b}
N 20 430 20 450 {lab=b}
N 20 400 140 400 {lab=b}
N 300 350 300 370 {lab=b}
N 300 430 300 450 {lab=b}
N 300 400 420 400 {lab=b}
N 580 350 580 370 {lab=b}
N 580 430 580 450 {lab=b}
N 580 400 700 400 {lab=b}
N 860 350 860 370 {lab=b}
N 860 430 860 450 {lab=b}
N 860 400 980 400 {lab=b}
N 1140 350 1140 370 {lab=b}
N 1140 430 1140 450 {lab=b}
N 1140 400 1260 400 {lab=b}
N 1420 350 1420 370 {lab=b}
N 1420 430 1420 450 {lab=b}
N 1420 400 1540 400 {lab=b}
N 1700 350 1700 370 {lab=b}
N 1700 430 1700 450 {lab=b}
N 1700 400 1820 400 {lab=b}
N 1980 350 1980 370 {lab=b}
N 1980 430 1980 450 {lab=b}
N 1980 400 2100 400 {lab=b}
C {devices/opin.sym} -220 -40 0 0 {name=p1 lab=da sim_pinnumber=1}
C {devices/opin.sym} -220 -10 0 0 {name=p2 lab=db sim_pinnumber=2}
C {devices/ipin.sym} -260 20 0 0 {name=p3 lab=ga sim_pinnumber=3}
C {devices/ipin.sym} -260 50 0 0 {name=p4 lab=gb sim_pinnumber=4}
C {devices/iopin.sym} -220 80 0 0 {name=p5 lab=s sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=b sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=A1
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ga}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=da}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=A2
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=ga}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l6 lab=da}
C {devices/lab_pin.sym} 300 50 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=A3
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l9 lab=ga}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l10 lab=da}
C {devices/lab_pin.sym} 580 50 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=A4
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 0 {name=l13 lab=ga}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l14 lab=da}
C {devices/lab_pin.sym} 860 50 0 1 {name=l15 lab=s}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=B1
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l17 lab=gb}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l18 lab=db}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l19 lab=s}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=B2
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=gb}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l22 lab=db}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l23 lab=s}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l24 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=B3
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l25 lab=gb}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l26 lab=db}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l27 lab=s}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 0 0 0 {name=B4
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l29 lab=gb}
C {devices/lab_pin.sym} 1980 -50 0 1 {name=l30 lab=db}
C {devices/lab_pin.sym} 1980 50 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l32 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=D1
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l34 lab=b}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 140 200 0 1 {name=l36 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 200 0 0 {name=D2
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 200 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 300 150 0 1 {name=l38 lab=b}
C {devices/lab_pin.sym} 300 250 0 1 {name=l39 lab=b}
C {devices/lab_pin.sym} 420 200 0 1 {name=l40 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=D3
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 200 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 580 150 0 1 {name=l42 lab=b}
C {devices/lab_pin.sym} 580 250 0 1 {name=l43 lab=b}
C {devices/lab_pin.sym} 700 200 0 1 {name=l44 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=D4
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 200 0 0 {name=l45 lab=b}
C {devices/lab_pin.sym} 860 150 0 1 {name=l46 lab=b}
C {devices/lab_pin.sym} 860 250 0 1 {name=l47 lab=b}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 0 {name=D5
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l49 lab=b}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l50 lab=b}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l51 lab=b}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l52 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=D6
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l54 lab=b}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l55 lab=b}
C {devices/lab_pin.sym} 1540 200 0 1 {name=l56 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=D7
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l58 lab=b}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l59 lab=b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l60 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 200 0 0 {name=D8
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l61 lab=b}
C {devices/lab_pin.sym} 1980 150 0 1 {name=l62 lab=b}
C {devices/lab_pin.sym} 1980 250 0 1 {name=l63 lab=b}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l64 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=D9
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l66 lab=b}
C {devices/lab_pin.sym} 20 450 0 1 {name=l67 lab=b}
C {devices/lab_pin.sym} 140 400 0 1 {name=l68 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 400 0 0 {name=D10
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 400 0 0 {name=l69 lab=b}
C {devices/lab_pin.sym} 300 350 0 1 {name=l70 lab=b}
C {devices/lab_pin.sym} 300 450 0 1 {name=l71 lab=b}
C {devices/lab_pin.sym} 420 400 0 1 {name=l72 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=D11
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 400 0 0 {name=l73 lab=b}
C {devices/lab_pin.sym} 580 350 0 1 {name=l74 lab=b}
C {devices/lab_pin.sym} 580 450 0 1 {name=l75 lab=b}
C {devices/lab_pin.sym} 700 400 0 1 {name=l76 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=D12
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 400 0 0 {name=l77 lab=b}
C {devices/lab_pin.sym} 860 350 0 1 {name=l78 lab=b}
C {devices/lab_pin.sym} 860 450 0 1 {name=l79 lab=b}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=D13
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l81 lab=b}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l82 lab=b}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l83 lab=b}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l84 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=D14
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l85 lab=b}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l86 lab=b}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l87 lab=b}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l88 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=D15
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l89 lab=b}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l90 lab=b}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l91 lab=b}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l92 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 400 0 0 {name=D16
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l93 lab=b}
C {devices/lab_pin.sym} 1980 350 0 1 {name=l94 lab=b}
C {devices/lab_pin.sym} 1980 450 0 1 {name=l95 lab=b}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l96 lab=b}
