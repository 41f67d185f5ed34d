v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -260 -10 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -260 20 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -260 50 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -260 80 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -260 110 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {devices/iopin.sym} -260 140 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/iopin.sym} -260 170 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {devices/iopin.sym} -260 200 0 0 {name=p8 lab=vsub sim_pinnumber=8}
T {plain_pair, placed by xschem/from_spice from a SPICE draft and kept since as the source of sizes} -300 -200 0 0 0.4 0.4 {}
T {bias core (current_mirror)} -40 -150 0 0 0.3 0.3 {}
N 20 -30 20 -50 {lab=n1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=vss}
N 20 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MK1_1
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 120 20 100 {lab=n1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=n1}
N 20 180 20 200 {lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 lab=vss}
N 20 150 140 150 {lab=vss}
C {devices/lab_pin.sym} 140 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MK1_2
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 270 20 250 {lab=n2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l9 lab=n2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=n1}
N 20 330 20 350 {lab=rs}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=rs}
N 20 300 140 300 {lab=vss}
C {devices/lab_pin.sym} 140 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MK2_1
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 420 20 400 {lab=n2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=n1}
N 20 480 20 500 {lab=rs}
C {devices/lab_pin.sym} 20 500 0 1 {name=l15 lab=rs}
N 20 450 140 450 {lab=vss}
C {devices/lab_pin.sym} 140 450 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MK2_2
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 570 20 550 {lab=n2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l17 lab=n2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=n1}
N 20 630 20 650 {lab=rs}
C {devices/lab_pin.sym} 20 650 0 1 {name=l19 lab=rs}
N 20 600 140 600 {lab=vss}
C {devices/lab_pin.sym} 140 600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MK2_3
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 720 20 700 {lab=n2}
C {devices/lab_pin.sym} 20 700 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=n1}
N 20 780 20 800 {lab=rs}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 lab=rs}
N 20 750 140 750 {lab=vss}
C {devices/lab_pin.sym} 140 750 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MK2_4
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 870 20 850 {lab=n2}
C {devices/lab_pin.sym} 20 850 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=n1}
N 20 930 20 950 {lab=rs}
C {devices/lab_pin.sym} 20 950 0 1 {name=l27 lab=rs}
N 20 900 140 900 {lab=vss}
C {devices/lab_pin.sym} 140 900 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MK2_5
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1020 20 1000 {lab=n2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l30 lab=n1}
N 20 1080 20 1100 {lab=rs}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l31 lab=rs}
N 20 1050 140 1050 {lab=vss}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1050 0 0 {name=MK2_6
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=n2}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=n1}
N 320 30 320 50 {lab=rs}
C {devices/lab_pin.sym} 320 50 0 1 {name=l35 lab=rs}
N 320 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MK2_7
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {bias resistor (resistor_string)} 560 -150 0 0 0.3 0.3 {}
N 600 -30 600 -50 {lab=rs}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l37 lab=rs}
N 600 30 600 50 {lab=rk1}
C {devices/lab_pin.sym} 600 50 0 1 {name=l38 lab=rk1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RK1
w=1u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 120 600 100 {lab=rk1}
C {devices/lab_pin.sym} 600 100 0 1 {name=l39 lab=rk1}
N 600 180 600 200 {lab=rk2}
C {devices/lab_pin.sym} 600 200 0 1 {name=l40 lab=rk2}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=RK2
w=1u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 270 600 250 {lab=rk2}
C {devices/lab_pin.sym} 600 250 0 1 {name=l41 lab=rk2}
N 600 330 600 350 {lab=rk3}
C {devices/lab_pin.sym} 600 350 0 1 {name=l42 lab=rk3}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RK3
w=1u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 420 600 400 {lab=rk3}
C {devices/lab_pin.sym} 600 400 0 1 {name=l43 lab=rk3}
N 600 480 600 500 {lab=rk4}
C {devices/lab_pin.sym} 600 500 0 1 {name=l44 lab=rk4}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=RK4
w=1u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 570 600 550 {lab=rk4}
C {devices/lab_pin.sym} 600 550 0 1 {name=l45 lab=rk4}
N 600 630 600 650 {lab=vss}
C {devices/lab_pin.sym} 600 650 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RK5
w=1u
l=16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {start-up (current_mirror)} 860 -150 0 0 0.3 0.3 {}
N 920 30 920 50 {lab=x}
C {devices/lab_pin.sym} 920 50 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 lab=vss}
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l49 lab=vdd}
N 920 0 1040 0 {lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MU1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 120 920 100 {lab=x}
C {devices/lab_pin.sym} 920 100 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 880 150 0 0 {name=l52 lab=n1}
N 920 180 920 200 {lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l53 lab=vss}
N 920 150 1040 150 {lab=vss}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MU2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 270 920 250 {lab=n2}
C {devices/lab_pin.sym} 920 250 0 1 {name=l55 lab=n2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l56 lab=x}
N 920 330 920 350 {lab=vss}
C {devices/lab_pin.sym} 920 350 0 1 {name=l57 lab=vss}
N 920 300 1040 300 {lab=vss}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MU3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {pmos bias mirror (current_mirror)} 1160 -150 0 0 0.3 0.3 {}
N 1220 30 1220 50 {lab=n2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l59 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l60 lab=n2}
N 1220 -30 1220 -50 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l61 lab=vdd}
N 1220 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 180 1220 200 {lab=n1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l63 lab=n1}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l64 lab=n2}
N 1220 120 1220 100 {lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l65 lab=vdd}
N 1220 150 1340 150 {lab=vdd}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MP2
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 330 1220 350 {lab=nb}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l67 lab=nb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l68 lab=n2}
N 1220 270 1220 250 {lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l69 lab=vdd}
N 1220 300 1340 300 {lab=vdd}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP3
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 480 1220 500 {lab=ncm}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l71 lab=ncm}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l72 lab=n2}
N 1220 420 1220 400 {lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l73 lab=vdd}
N 1220 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 450 0 0 {name=MP4_1
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 630 1220 650 {lab=ncm}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l75 lab=ncm}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 lab=n2}
N 1220 570 1220 550 {lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l77 lab=vdd}
N 1220 600 1340 600 {lab=vdd}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP4_2
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 780 1220 800 {lab=ncm}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l79 lab=ncm}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l80 lab=n2}
N 1220 720 1220 700 {lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l81 lab=vdd}
N 1220 750 1340 750 {lab=vdd}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MP4_3
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 930 1220 950 {lab=ncm}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l83 lab=ncm}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l84 lab=n2}
N 1220 870 1220 850 {lab=vdd}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l85 lab=vdd}
N 1220 900 1340 900 {lab=vdd}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MP4_4
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 1080 1220 1100 {lab=vcasc}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l87 lab=vcasc}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l88 lab=n2}
N 1220 1020 1220 1000 {lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l89 lab=vdd}
N 1220 1050 1340 1050 {lab=vdd}
C {devices/lab_pin.sym} 1340 1050 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1050 0 0 {name=MP5
l=4u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {output sources (current_mirror)} 1460 -150 0 0 0.3 0.3 {}
N 1520 30 1520 50 {lab=ca}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l91 lab=ca}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l92 lab=n2}
N 1520 -30 1520 -50 {lab=vdd}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l93 lab=vdd}
N 1520 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MO1A1
l=4u
w=68u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 180 1520 200 {lab=cb}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l95 lab=cb}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l96 lab=n2}
N 1520 120 1520 100 {lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l97 lab=vdd}
N 1520 150 1640 150 {lab=vdd}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 150 0 0 {name=MO1B1
l=4u
w=68u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {output source cascodes (current_mirror)} 1760 -150 0 0 0.3 0.3 {}
N 1820 30 1820 50 {lab=outn}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l99 lab=outn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l100 lab=pcasc}
N 1820 -30 1820 -50 {lab=ca}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l101 lab=ca}
N 1820 0 1940 0 {lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MQ1A
l=1u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 180 1820 200 {lab=outp}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l104 lab=pcasc}
N 1820 120 1820 100 {lab=cb}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l105 lab=cb}
N 1820 150 1940 150 {lab=vdd}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=MQ1B
l=1u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pmos cascode bias (current_mirror)} 2060 -150 0 0 0.3 0.3 {}
N 2120 30 2120 50 {lab=pcasc}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l107 lab=pcasc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l108 lab=pcasc}
N 2120 -30 2120 -50 {lab=vdd}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l109 lab=vdd}
N 2120 0 2240 0 {lab=vdd}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MQ2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 120 2120 100 {lab=pcasc}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l111 lab=pcasc}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l112 lab=nb}
N 2120 180 2120 200 {lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l113 lab=vss}
N 2120 150 2240 150 {lab=vss}
C {devices/lab_pin.sym} 2240 150 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=MN7
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {nmos bias mirror (current_mirror)} 2360 -150 0 0 0.3 0.3 {}
N 2420 -30 2420 -50 {lab=nb}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l115 lab=nb}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l116 lab=nb}
N 2420 30 2420 50 {lab=vss}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l117 lab=vss}
N 2420 0 2540 0 {lab=vss}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 120 2420 100 {lab=tail}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l119 lab=tail}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l120 lab=nb}
N 2420 180 2420 200 {lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l121 lab=vss}
N 2420 150 2540 150 {lab=vss}
C {devices/lab_pin.sym} 2540 150 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 150 0 0 {name=MN2_1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 270 2420 250 {lab=tail}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l123 lab=tail}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l124 lab=nb}
N 2420 330 2420 350 {lab=vss}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l125 lab=vss}
N 2420 300 2540 300 {lab=vss}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MN2_2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 420 2420 400 {lab=ct1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l127 lab=ct1}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l128 lab=nb}
N 2420 480 2420 500 {lab=vss}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l129 lab=vss}
N 2420 450 2540 450 {lab=vss}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 450 0 0 {name=MN3A1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 570 2420 550 {lab=ct1}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l131 lab=ct1}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l132 lab=nb}
N 2420 630 2420 650 {lab=vss}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l133 lab=vss}
N 2420 600 2540 600 {lab=vss}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MN3A2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 720 2420 700 {lab=ct1}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l135 lab=ct1}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l136 lab=nb}
N 2420 780 2420 800 {lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l137 lab=vss}
N 2420 750 2540 750 {lab=vss}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MN3A3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 870 2420 850 {lab=ct2}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l139 lab=ct2}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l140 lab=nb}
N 2420 930 2420 950 {lab=vss}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l141 lab=vss}
N 2420 900 2540 900 {lab=vss}
C {devices/lab_pin.sym} 2540 900 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MN3B1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 1020 2420 1000 {lab=ct2}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l143 lab=ct2}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l144 lab=nb}
N 2420 1080 2420 1100 {lab=vss}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l145 lab=vss}
N 2420 1050 2540 1050 {lab=vss}
C {devices/lab_pin.sym} 2540 1050 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1050 0 0 {name=MN3B2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 -30 2720 -50 {lab=ct2}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l147 lab=ct2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l148 lab=nb}
N 2720 30 2720 50 {lab=vss}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l149 lab=vss}
N 2720 0 2840 0 {lab=vss}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MN3B3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 120 2720 100 {lab=tr}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l151 lab=tr}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l152 lab=nb}
N 2720 180 2720 200 {lab=vss}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l153 lab=vss}
N 2720 150 2840 150 {lab=vss}
C {devices/lab_pin.sym} 2840 150 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 150 0 0 {name=MN4_1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 270 2720 250 {lab=tr}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l155 lab=tr}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l156 lab=nb}
N 2720 330 2720 350 {lab=vss}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l157 lab=vss}
N 2720 300 2840 300 {lab=vss}
C {devices/lab_pin.sym} 2840 300 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=MN4_2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output cmfb mirror (current_mirror)} 2960 -150 0 0 0.3 0.3 {}
N 3020 -30 3020 -50 {lab=ncm}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l159 lab=ncm}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l160 lab=ncm}
N 3020 30 3020 50 {lab=vss}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l161 lab=vss}
N 3020 0 3140 0 {lab=vss}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MC1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 120 3020 100 {lab=tail}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l163 lab=tail}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l164 lab=ncm}
N 3020 180 3020 200 {lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l165 lab=vss}
N 3020 150 3140 150 {lab=vss}
C {devices/lab_pin.sym} 3140 150 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 150 0 0 {name=MC2_1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 270 3020 250 {lab=tail}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l167 lab=tail}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l168 lab=ncm}
N 3020 330 3020 350 {lab=vss}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l169 lab=vss}
N 3020 300 3140 300 {lab=vss}
C {devices/lab_pin.sym} 3140 300 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MC2_2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {main pair (diff_pair)} 3260 -150 0 0 0.3 0.3 {}
N 3320 -30 3320 -50 {lab=da}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l171 lab=da}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l172 lab=inp}
N 3320 30 3320 50 {lab=tail}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l173 lab=tail}
N 3320 0 3440 0 {lab=vss}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=M1A1
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 120 3320 100 {lab=da}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l175 lab=da}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l176 lab=inp}
N 3320 180 3320 200 {lab=tail}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l177 lab=tail}
N 3320 150 3440 150 {lab=vss}
C {devices/lab_pin.sym} 3440 150 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 150 0 0 {name=M1A2
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 270 3320 250 {lab=da}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l179 lab=da}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l180 lab=inp}
N 3320 330 3320 350 {lab=tail}
C {devices/lab_pin.sym} 3320 350 0 1 {name=l181 lab=tail}
N 3320 300 3440 300 {lab=vss}
C {devices/lab_pin.sym} 3440 300 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=M1A3
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 420 3320 400 {lab=da}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l183 lab=da}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l184 lab=inp}
N 3320 480 3320 500 {lab=tail}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l185 lab=tail}
N 3320 450 3440 450 {lab=vss}
C {devices/lab_pin.sym} 3440 450 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 450 0 0 {name=M1A4
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 570 3320 550 {lab=db}
C {devices/lab_pin.sym} 3320 550 0 1 {name=l187 lab=db}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l188 lab=inn}
N 3320 630 3320 650 {lab=tail}
C {devices/lab_pin.sym} 3320 650 0 1 {name=l189 lab=tail}
N 3320 600 3440 600 {lab=vss}
C {devices/lab_pin.sym} 3440 600 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 600 0 0 {name=M1B1
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 720 3320 700 {lab=db}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l191 lab=db}
C {devices/lab_pin.sym} 3280 750 0 0 {name=l192 lab=inn}
N 3320 780 3320 800 {lab=tail}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l193 lab=tail}
N 3320 750 3440 750 {lab=vss}
C {devices/lab_pin.sym} 3440 750 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 750 0 0 {name=M1B2
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 870 3320 850 {lab=db}
C {devices/lab_pin.sym} 3320 850 0 1 {name=l195 lab=db}
C {devices/lab_pin.sym} 3280 900 0 0 {name=l196 lab=inn}
N 3320 930 3320 950 {lab=tail}
C {devices/lab_pin.sym} 3320 950 0 1 {name=l197 lab=tail}
N 3320 900 3440 900 {lab=vss}
C {devices/lab_pin.sym} 3440 900 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 900 0 0 {name=M1B3
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 1020 3320 1000 {lab=db}
C {devices/lab_pin.sym} 3320 1000 0 1 {name=l199 lab=db}
C {devices/lab_pin.sym} 3280 1050 0 0 {name=l200 lab=inn}
N 3320 1080 3320 1100 {lab=tail}
C {devices/lab_pin.sym} 3320 1100 0 1 {name=l201 lab=tail}
N 3320 1050 3440 1050 {lab=vss}
C {devices/lab_pin.sym} 3440 1050 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1050 0 0 {name=M1B4
l=3.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output cascodes (current_mirror)} 3560 -150 0 0 0.3 0.3 {}
N 3620 -30 3620 -50 {lab=outn}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l203 lab=outn}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l204 lab=vcasc}
N 3620 30 3620 50 {lab=da}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l205 lab=da}
N 3620 0 3740 0 {lab=vss}
C {devices/lab_pin.sym} 3740 0 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MX1A
l=0.5u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3620 120 3620 100 {lab=outp}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l207 lab=outp}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l208 lab=vcasc}
N 3620 180 3620 200 {lab=db}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l209 lab=db}
N 3620 150 3740 150 {lab=vss}
C {devices/lab_pin.sym} 3740 150 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 150 0 0 {name=MX1B
l=0.5u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode bias (current_mirror)} 3860 -150 0 0 0.3 0.3 {}
N 3920 -30 3920 -50 {lab=vdd}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l212 lab=vcm}
N 3920 30 3920 50 {lab=tr}
C {devices/lab_pin.sym} 3920 50 0 1 {name=l213 lab=tr}
N 3920 0 4040 0 {lab=vss}
C {devices/lab_pin.sym} 4040 0 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=MX2
l=2u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3920 120 3920 100 {lab=vcasc}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l215 lab=vcasc}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l216 lab=vcasc}
N 3920 180 3920 200 {lab=tr}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l217 lab=tr}
N 3920 150 4040 150 {lab=vss}
C {devices/lab_pin.sym} 4040 150 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 150 0 0 {name=MX3
l=4u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output cmfb (diff_pair)} 4160 -150 0 0 0.3 0.3 {}
N 4220 -30 4220 -50 {lab=vdd}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l220 lab=outp}
N 4220 30 4220 50 {lab=ct1}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l221 lab=ct1}
N 4220 0 4340 0 {lab=vss}
C {devices/lab_pin.sym} 4340 0 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=MS1A
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4220 120 4220 100 {lab=ncm}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l223 lab=ncm}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l224 lab=vcm}
N 4220 180 4220 200 {lab=ct1}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l225 lab=ct1}
N 4220 150 4340 150 {lab=vss}
C {devices/lab_pin.sym} 4340 150 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 150 0 0 {name=MS1B
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4220 270 4220 250 {lab=vdd}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l228 lab=outn}
N 4220 330 4220 350 {lab=ct2}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l229 lab=ct2}
N 4220 300 4340 300 {lab=vss}
C {devices/lab_pin.sym} 4340 300 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 300 0 0 {name=MS2A
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4220 420 4220 400 {lab=ncm}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l231 lab=ncm}
C {devices/lab_pin.sym} 4180 450 0 0 {name=l232 lab=vcm}
N 4220 480 4220 500 {lab=ct2}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l233 lab=ct2}
N 4220 450 4340 450 {lab=vss}
C {devices/lab_pin.sym} 4340 450 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 450 0 0 {name=MS2B
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
