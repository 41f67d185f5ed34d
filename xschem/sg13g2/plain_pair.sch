v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 -30 {lab=vdd}
N 120 30 120 50 {lab=ca}
N 120 0 240 0 {lab=vdd}
N 400 -50 400 -30 {lab=vdd}
N 400 30 400 50 {lab=cb}
N 400 0 520 0 {lab=vdd}
N 120 250 120 270 {lab=ca}
N 120 330 120 350 {lab=outn}
N 120 300 240 300 {lab=vdd}
N 400 250 400 270 {lab=cb}
N 400 330 400 350 {lab=outp}
N 400 300 520 300 {lab=vdd}
N 120 550 120 570 {lab=outn}
N 120 630 120 650 {lab=da}
N 120 600 240 600 {lab=vss}
N 400 550 400 570 {lab=outp}
N 400 630 400 650 {lab=db}
N 400 600 520 600 {lab=vss}
N 120 850 120 870 {lab=da}
N 120 930 120 950 {lab=tail}
N 120 900 240 900 {lab=vss}
N 400 850 400 870 {lab=db}
N 400 930 400 950 {lab=tail}
N 400 900 520 900 {lab=vss}
N 120 1150 120 1170 {lab=tail}
N 120 1230 120 1250 {lab=vss}
N 120 1200 240 1200 {lab=vss}
N 400 1150 400 1170 {lab=tail}
N 400 1230 400 1250 {lab=vss}
N 400 1200 520 1200 {lab=vss}
N 920 -50 920 -30 {lab=ibias}
N 920 30 920 50 {lab=vss}
N 920 0 1040 0 {lab=vss}
N 1200 -50 1200 -30 {lab=pb}
N 1200 30 1200 50 {lab=vss}
N 1200 0 1320 0 {lab=vss}
N 1480 -50 1480 -30 {lab=vdd}
N 1480 30 1480 50 {lab=pb}
N 1480 0 1600 0 {lab=vdd}
N 920 250 920 270 {lab=pcasc}
N 920 330 920 350 {lab=vss}
N 920 300 1040 300 {lab=vss}
N 1200 250 1200 270 {lab=vdd}
N 1200 330 1200 350 {lab=pcasc}
N 1200 300 1320 300 {lab=vdd}
N 920 550 920 570 {lab=vdd}
N 920 630 920 650 {lab=tr}
N 920 600 1040 600 {lab=vss}
N 1200 550 1200 570 {lab=tr}
N 1200 630 1200 650 {lab=vss}
N 1200 600 1320 600 {lab=vss}
N 1480 550 1480 570 {lab=vcasc}
N 1480 630 1480 650 {lab=tr}
N 1480 600 1600 600 {lab=vss}
N 1760 550 1760 570 {lab=vdd}
N 1760 630 1760 650 {lab=vcasc}
N 1760 600 1880 600 {lab=vdd}
N 920 850 920 870 {lab=vdd}
N 920 930 920 950 {lab=ct1}
N 920 900 1040 900 {lab=vss}
N 1200 850 1200 870 {lab=ncm}
N 1200 930 1200 950 {lab=ct1}
N 1200 900 1320 900 {lab=vss}
N 1480 850 1480 870 {lab=vdd}
N 1480 930 1480 950 {lab=ct2}
N 1480 900 1600 900 {lab=vss}
N 1760 850 1760 870 {lab=ncm}
N 1760 930 1760 950 {lab=ct2}
N 1760 900 1880 900 {lab=vss}
N 920 1150 920 1170 {lab=ct1}
N 920 1230 920 1250 {lab=vss}
N 920 1200 1040 1200 {lab=vss}
N 1200 1150 1200 1170 {lab=ct2}
N 1200 1230 1200 1250 {lab=vss}
N 1200 1200 1320 1200 {lab=vss}
N 1480 1150 1480 1170 {lab=vdd}
N 1480 1230 1480 1250 {lab=ncm}
N 1480 1200 1600 1200 {lab=vdd}
N 1760 1150 1760 1170 {lab=ncm}
N 1760 1230 1760 1250 {lab=vss}
N 1760 1200 1880 1200 {lab=vss}
C {devices/ipin.sym} -260 -40 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -260 -10 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -220 20 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -220 50 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -260 80 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {devices/iopin.sym} -220 110 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} -220 140 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {devices/iopin.sym} -220 170 0 0 {name=p8 lab=vsub sim_pinnumber=8}
C {devices/ipin.sym} -260 200 0 0 {name=p9 lab=ibias sim_pinnumber=9}
T {pmos sources} 60 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M3a
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 50 0 1 {name=l3 lab=ca}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=M3b
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 0 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 400 50 0 1 {name=l7 lab=cb}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {pmos cascodes} 60 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=M4a
l=1u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 300 0 0 {name=l9 lab=pcasc}
C {devices/lab_pin.sym} 120 250 0 1 {name=l10 lab=ca}
C {devices/lab_pin.sym} 120 350 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 240 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 300 0 0 {name=M4b
l=1u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 300 0 0 {name=l13 lab=pcasc}
C {devices/lab_pin.sym} 400 250 0 1 {name=l14 lab=cb}
C {devices/lab_pin.sym} 400 350 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 520 300 0 1 {name=l16 lab=vdd}
T {nmos cascodes} 60 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=M2a
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 600 0 0 {name=l17 lab=vcasc}
C {devices/lab_pin.sym} 120 550 0 1 {name=l18 lab=outn}
C {devices/lab_pin.sym} 120 650 0 1 {name=l19 lab=da}
C {devices/lab_pin.sym} 240 600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 600 0 0 {name=M2b
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 600 0 0 {name=l21 lab=vcasc}
C {devices/lab_pin.sym} 400 550 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 400 650 0 1 {name=l23 lab=db}
C {devices/lab_pin.sym} 520 600 0 1 {name=l24 lab=vss}
T {main pair} 60 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=M1a
l=2u
w=10.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 900 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 120 850 0 1 {name=l26 lab=da}
C {devices/lab_pin.sym} 120 950 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 240 900 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 900 0 0 {name=M1b
l=2u
w=10.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 900 0 0 {name=l29 lab=inn}
C {devices/lab_pin.sym} 400 850 0 1 {name=l30 lab=db}
C {devices/lab_pin.sym} 400 950 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 520 900 0 1 {name=l32 lab=vss}
T {tails, fixed and cmfb} 60 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=Mt1
l=2u
w=16.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1200 0 0 {name=Mt2
l=6u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l37 lab=ncm}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 400 1250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l40 lab=vss}
T {bias, ibias into an nmos diode} 860 -150 0 0 0.4 0.4 {}
T {pmos reference} 860 -125 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mnb
l=2u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 0 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 920 50 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=Mnp
l=2u
w=10.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l45 lab=ibias}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=Mpb
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l51 lab=pb}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l52 lab=vdd}
T {pmos cascode gate, a weak pmos diode} 860 150 0 0 0.4 0.4 {}
T {fed from ibias} 860 175 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=Mnc
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 300 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 920 250 0 1 {name=l54 lab=pcasc}
C {devices/lab_pin.sym} 920 350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 300 0 0 {name=Mdp
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l57 lab=pcasc}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l59 lab=pcasc}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l60 lab=vdd}
T {cascode gate, a follower copies the tail node} 860 450 0 0 0.4 0.4 {}
T {and a weak diode lifts it} 860 475 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=Mf
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 600 0 0 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 920 550 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 920 650 0 1 {name=l63 lab=tr}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 600 0 0 {name=Mfs
l=2u
w=4.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l66 lab=tr}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 600 0 0 {name=Md
l=5u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l69 lab=vcasc}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l70 lab=vcasc}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l71 lab=tr}
C {devices/lab_pin.sym} 1600 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 600 0 0 {name=Mpc
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} 1760 550 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1760 650 0 1 {name=l75 lab=vcasc}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l76 lab=vdd}
T {cmfb sense pairs} 860 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=Mca1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 900 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 920 850 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 920 950 0 1 {name=l79 lab=ct1}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 900 0 0 {name=Mca2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l82 lab=ncm}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l83 lab=ct1}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 900 0 0 {name=Mcb1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 1480 850 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1480 950 0 1 {name=l87 lab=ct2}
C {devices/lab_pin.sym} 1600 900 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 900 0 0 {name=Mcb2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l89 lab=vcm}
C {devices/lab_pin.sym} 1760 850 0 1 {name=l90 lab=ncm}
C {devices/lab_pin.sym} 1760 950 0 1 {name=l91 lab=ct2}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l92 lab=vss}
T {cmfb sources, the vcm sides sink from mps} 860 1050 0 0 0.4 0.4 {}
T {and the rest sets the ncm diode} 860 1075 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=Mct1
l=2u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l93 lab=ibias}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l94 lab=ct1}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1040 1200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1200 0 0 {name=Mct2
l=2u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l97 lab=ibias}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l98 lab=ct2}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1200 0 0 {name=Mps
l=2u
w=10.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l101 lab=pb}
C {devices/lab_pin.sym} 1480 1150 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l103 lab=ncm}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 1200 0 0 {name=Mcn
l=6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l105 lab=ncm}
C {devices/lab_pin.sym} 1760 1150 0 1 {name=l106 lab=ncm}
C {devices/lab_pin.sym} 1760 1250 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1880 1200 0 1 {name=l108 lab=vss}
