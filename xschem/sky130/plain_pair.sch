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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MK1_1
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 120 20 100 {lab=n1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=n1}
N 20 180 20 200 {lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 lab=vss}
N 20 150 140 150 {lab=vss}
C {devices/lab_pin.sym} 140 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MK1_2
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 270 20 250 {lab=n2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l9 lab=n2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=n1}
N 20 330 20 350 {lab=rs}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=rs}
N 20 300 140 300 {lab=vss}
C {devices/lab_pin.sym} 140 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MK2_1
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 420 20 400 {lab=n2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=n1}
N 20 480 20 500 {lab=rs}
C {devices/lab_pin.sym} 20 500 0 1 {name=l15 lab=rs}
N 20 450 140 450 {lab=vss}
C {devices/lab_pin.sym} 140 450 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MK2_2
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 570 20 550 {lab=n2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l17 lab=n2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=n1}
N 20 630 20 650 {lab=rs}
C {devices/lab_pin.sym} 20 650 0 1 {name=l19 lab=rs}
N 20 600 140 600 {lab=vss}
C {devices/lab_pin.sym} 140 600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MK2_3
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 720 20 700 {lab=n2}
C {devices/lab_pin.sym} 20 700 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=n1}
N 20 780 20 800 {lab=rs}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 lab=rs}
N 20 750 140 750 {lab=vss}
C {devices/lab_pin.sym} 140 750 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MK2_4
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 870 20 850 {lab=n2}
C {devices/lab_pin.sym} 20 850 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=n1}
N 20 930 20 950 {lab=rs}
C {devices/lab_pin.sym} 20 950 0 1 {name=l27 lab=rs}
N 20 900 140 900 {lab=vss}
C {devices/lab_pin.sym} 140 900 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MK2_5
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 1020 20 1000 {lab=n2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l30 lab=n1}
N 20 1080 20 1100 {lab=rs}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l31 lab=rs}
N 20 1050 140 1050 {lab=vss}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MK2_6
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -30 320 -50 {lab=n2}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=n1}
N 320 30 320 50 {lab=rs}
C {devices/lab_pin.sym} 320 50 0 1 {name=l35 lab=rs}
N 320 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MK2_7
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 120 320 100 {lab=n2}
C {devices/lab_pin.sym} 320 100 0 1 {name=l37 lab=n2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l38 lab=n1}
N 320 180 320 200 {lab=rs}
C {devices/lab_pin.sym} 320 200 0 1 {name=l39 lab=rs}
N 320 150 440 150 {lab=vss}
C {devices/lab_pin.sym} 440 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MK2_8
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 270 320 250 {lab=n2}
C {devices/lab_pin.sym} 320 250 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l42 lab=n1}
N 320 330 320 350 {lab=rs}
C {devices/lab_pin.sym} 320 350 0 1 {name=l43 lab=rs}
N 320 300 440 300 {lab=vss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MK2_9
W=1.7
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {bias resistor (resistor_string)} 560 -150 0 0 0.3 0.3 {}
N 600 -30 600 -50 {lab=rs}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l45 lab=rs}
N 600 30 600 50 {lab=rk1}
C {devices/lab_pin.sym} 600 50 0 1 {name=l46 lab=rk1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 0 0 0 {name=RK1
L=1.335
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
N 600 120 600 100 {lab=rk1}
C {devices/lab_pin.sym} 600 100 0 1 {name=l48 lab=rk1}
N 600 180 600 200 {lab=rk2}
C {devices/lab_pin.sym} 600 200 0 1 {name=l49 lab=rk2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 150 0 0 {name=RK2
L=1.335
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
N 600 270 600 250 {lab=rk2}
C {devices/lab_pin.sym} 600 250 0 1 {name=l51 lab=rk2}
N 600 330 600 350 {lab=rk3}
C {devices/lab_pin.sym} 600 350 0 1 {name=l52 lab=rk3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 300 0 0 {name=RK3
L=1.335
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
N 600 420 600 400 {lab=rk3}
C {devices/lab_pin.sym} 600 400 0 1 {name=l54 lab=rk3}
N 600 480 600 500 {lab=rk4}
C {devices/lab_pin.sym} 600 500 0 1 {name=l55 lab=rk4}
C {devices/lab_pin.sym} 580 450 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 450 0 0 {name=RK4
L=1.335
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
N 600 570 600 550 {lab=rk4}
C {devices/lab_pin.sym} 600 550 0 1 {name=l57 lab=rk4}
N 600 630 600 650 {lab=vss}
C {devices/lab_pin.sym} 600 650 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 600 0 0 {name=RK5
L=1.335
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
T {start-up (current_mirror)} 860 -150 0 0 0.3 0.3 {}
N 920 30 920 50 {lab=x}
C {devices/lab_pin.sym} 920 50 0 1 {name=l60 lab=x}
C {devices/lab_pin.sym} 880 0 0 0 {name=l61 lab=vss}
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l62 lab=vdd}
N 920 0 1040 0 {lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MU1
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 920 120 920 100 {lab=x}
C {devices/lab_pin.sym} 920 100 0 1 {name=l64 lab=x}
C {devices/lab_pin.sym} 880 150 0 0 {name=l65 lab=n1}
N 920 180 920 200 {lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l66 lab=vss}
N 920 150 1040 150 {lab=vss}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MU2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 270 920 250 {lab=n2}
C {devices/lab_pin.sym} 920 250 0 1 {name=l68 lab=n2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l69 lab=x}
N 920 330 920 350 {lab=vss}
C {devices/lab_pin.sym} 920 350 0 1 {name=l70 lab=vss}
N 920 300 1040 300 {lab=vss}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MU3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {pmos bias mirror (current_mirror)} 1160 -150 0 0 0.3 0.3 {}
N 1220 30 1220 50 {lab=n2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l72 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l73 lab=n2}
N 1220 -30 1220 -50 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l74 lab=vdd}
N 1220 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 180 1220 200 {lab=n1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l76 lab=n1}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l77 lab=n2}
N 1220 120 1220 100 {lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l78 lab=vdd}
N 1220 150 1340 150 {lab=vdd}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MP2
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 330 1220 350 {lab=nb}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l80 lab=nb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l81 lab=n2}
N 1220 270 1220 250 {lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l82 lab=vdd}
N 1220 300 1340 300 {lab=vdd}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP3
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 480 1220 500 {lab=ncm}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l84 lab=ncm}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l85 lab=n2}
N 1220 420 1220 400 {lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l86 lab=vdd}
N 1220 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MP4_1
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 630 1220 650 {lab=ncm}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l88 lab=ncm}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l89 lab=n2}
N 1220 570 1220 550 {lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l90 lab=vdd}
N 1220 600 1340 600 {lab=vdd}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP4_2
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 780 1220 800 {lab=ncm}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l92 lab=ncm}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l93 lab=n2}
N 1220 720 1220 700 {lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l94 lab=vdd}
N 1220 750 1340 750 {lab=vdd}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MP4_3
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 930 1220 950 {lab=vcasc}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l96 lab=vcasc}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l97 lab=n2}
N 1220 870 1220 850 {lab=vdd}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l98 lab=vdd}
N 1220 900 1340 900 {lab=vdd}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP5
W=32
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {output sources (current_mirror)} 1460 -150 0 0 0.3 0.3 {}
N 1520 30 1520 50 {lab=outn}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l100 lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l101 lab=n2}
N 1520 -30 1520 -50 {lab=vdd}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l102 lab=vdd}
N 1520 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MO1A1
W=62.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 180 1520 200 {lab=outp}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l104 lab=outp}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l105 lab=n2}
N 1520 120 1520 100 {lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l106 lab=vdd}
N 1520 150 1640 150 {lab=vdd}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MO1B1
W=62.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {nmos bias mirror (current_mirror)} 1760 -150 0 0 0.3 0.3 {}
N 1820 -30 1820 -50 {lab=nb}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l108 lab=nb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l109 lab=nb}
N 1820 30 1820 50 {lab=vss}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l110 lab=vss}
N 1820 0 1940 0 {lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 120 1820 100 {lab=tail}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l112 lab=tail}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l113 lab=nb}
N 1820 180 1820 200 {lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l114 lab=vss}
N 1820 150 1940 150 {lab=vss}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MN2_1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 270 1820 250 {lab=tail}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l116 lab=tail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l117 lab=nb}
N 1820 330 1820 350 {lab=vss}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l118 lab=vss}
N 1820 300 1940 300 {lab=vss}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN2_2
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 420 1820 400 {lab=ct1}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l120 lab=ct1}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l121 lab=nb}
N 1820 480 1820 500 {lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l122 lab=vss}
N 1820 450 1940 450 {lab=vss}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MN3A1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 570 1820 550 {lab=ct1}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l124 lab=ct1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l125 lab=nb}
N 1820 630 1820 650 {lab=vss}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l126 lab=vss}
N 1820 600 1940 600 {lab=vss}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN3A2
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 720 1820 700 {lab=ct2}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l128 lab=ct2}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l129 lab=nb}
N 1820 780 1820 800 {lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l130 lab=vss}
N 1820 750 1940 750 {lab=vss}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MN3B1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 870 1820 850 {lab=ct2}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l132 lab=ct2}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l133 lab=nb}
N 1820 930 1820 950 {lab=vss}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l134 lab=vss}
N 1820 900 1940 900 {lab=vss}
C {devices/lab_pin.sym} 1940 900 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MN3B2
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1820 1020 1820 1000 {lab=tr}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l136 lab=tr}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l137 lab=nb}
N 1820 1080 1820 1100 {lab=vss}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l138 lab=vss}
N 1820 1050 1940 1050 {lab=vss}
C {devices/lab_pin.sym} 1940 1050 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1050 0 0 {name=MN4_1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2120 -30 2120 -50 {lab=tr}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l140 lab=tr}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l141 lab=nb}
N 2120 30 2120 50 {lab=vss}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l142 lab=vss}
N 2120 0 2240 0 {lab=vss}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN4_2
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output cmfb mirror (current_mirror)} 2360 -150 0 0 0.3 0.3 {}
N 2420 -30 2420 -50 {lab=ncm}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l144 lab=ncm}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l145 lab=ncm}
N 2420 30 2420 50 {lab=vss}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l146 lab=vss}
N 2420 0 2540 0 {lab=vss}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MC1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 120 2420 100 {lab=tail}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l148 lab=tail}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l149 lab=ncm}
N 2420 180 2420 200 {lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l150 lab=vss}
N 2420 150 2540 150 {lab=vss}
C {devices/lab_pin.sym} 2540 150 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MC2_1
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 270 2420 250 {lab=tail}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l152 lab=tail}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l153 lab=ncm}
N 2420 330 2420 350 {lab=vss}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l154 lab=vss}
N 2420 300 2540 300 {lab=vss}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MC2_2
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {main pair (diff_pair)} 2660 -150 0 0 0.3 0.3 {}
N 2720 -30 2720 -50 {lab=da}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l156 lab=da}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l157 lab=inp}
N 2720 30 2720 50 {lab=tail}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l158 lab=tail}
N 2720 0 2840 0 {lab=vss}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M1A1
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 120 2720 100 {lab=da}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l160 lab=da}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l161 lab=inp}
N 2720 180 2720 200 {lab=tail}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l162 lab=tail}
N 2720 150 2840 150 {lab=vss}
C {devices/lab_pin.sym} 2840 150 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 150 0 0 {name=M1A2
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 270 2720 250 {lab=da}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l164 lab=da}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l165 lab=inp}
N 2720 330 2720 350 {lab=tail}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l166 lab=tail}
N 2720 300 2840 300 {lab=vss}
C {devices/lab_pin.sym} 2840 300 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M1A3
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 420 2720 400 {lab=da}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l168 lab=da}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l169 lab=inp}
N 2720 480 2720 500 {lab=tail}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l170 lab=tail}
N 2720 450 2840 450 {lab=vss}
C {devices/lab_pin.sym} 2840 450 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 450 0 0 {name=M1A4
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 570 2720 550 {lab=db}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l172 lab=db}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l173 lab=inn}
N 2720 630 2720 650 {lab=tail}
C {devices/lab_pin.sym} 2720 650 0 1 {name=l174 lab=tail}
N 2720 600 2840 600 {lab=vss}
C {devices/lab_pin.sym} 2840 600 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M1B1
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 720 2720 700 {lab=db}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l176 lab=db}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l177 lab=inn}
N 2720 780 2720 800 {lab=tail}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l178 lab=tail}
N 2720 750 2840 750 {lab=vss}
C {devices/lab_pin.sym} 2840 750 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=M1B2
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 870 2720 850 {lab=db}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l180 lab=db}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l181 lab=inn}
N 2720 930 2720 950 {lab=tail}
C {devices/lab_pin.sym} 2720 950 0 1 {name=l182 lab=tail}
N 2720 900 2840 900 {lab=vss}
C {devices/lab_pin.sym} 2840 900 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M1B3
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 1020 2720 1000 {lab=db}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l184 lab=db}
C {devices/lab_pin.sym} 2680 1050 0 0 {name=l185 lab=inn}
N 2720 1080 2720 1100 {lab=tail}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l186 lab=tail}
N 2720 1050 2840 1050 {lab=vss}
C {devices/lab_pin.sym} 2840 1050 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1050 0 0 {name=M1B4
W=1.5
L=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output cascodes (current_mirror)} 2960 -150 0 0 0.3 0.3 {}
N 3020 -30 3020 -50 {lab=outn}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l188 lab=outn}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l189 lab=vcasc}
N 3020 30 3020 50 {lab=da}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l190 lab=da}
N 3020 0 3140 0 {lab=vss}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MX1A
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3020 120 3020 100 {lab=outp}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l192 lab=outp}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l193 lab=vcasc}
N 3020 180 3020 200 {lab=db}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l194 lab=db}
N 3020 150 3140 150 {lab=vss}
C {devices/lab_pin.sym} 3140 150 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MX1B
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {cascode bias (current_mirror)} 3260 -150 0 0 0.3 0.3 {}
N 3320 -30 3320 -50 {lab=vdd}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l197 lab=vcm}
N 3320 30 3320 50 {lab=tr}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l198 lab=tr}
N 3320 0 3440 0 {lab=vss}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MX2
W=2.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3320 120 3320 100 {lab=vcasc}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l200 lab=vcasc}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l201 lab=vcasc}
N 3320 180 3320 200 {lab=tr}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l202 lab=tr}
N 3320 150 3440 150 {lab=vss}
C {devices/lab_pin.sym} 3440 150 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MX3
W=0.6
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output cmfb (diff_pair)} 3560 -150 0 0 0.3 0.3 {}
N 3620 -30 3620 -50 {lab=vdd}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l205 lab=outp}
N 3620 30 3620 50 {lab=ct1}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l206 lab=ct1}
N 3620 0 3740 0 {lab=vss}
C {devices/lab_pin.sym} 3740 0 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MS1A
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3620 120 3620 100 {lab=ncm}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l208 lab=ncm}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l209 lab=vcm}
N 3620 180 3620 200 {lab=ct1}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l210 lab=ct1}
N 3620 150 3740 150 {lab=vss}
C {devices/lab_pin.sym} 3740 150 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MS1B
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3620 270 3620 250 {lab=vdd}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l213 lab=outn}
N 3620 330 3620 350 {lab=ct2}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l214 lab=ct2}
N 3620 300 3740 300 {lab=vss}
C {devices/lab_pin.sym} 3740 300 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MS2A
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3620 420 3620 400 {lab=ncm}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l216 lab=ncm}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l217 lab=vcm}
N 3620 480 3620 500 {lab=ct2}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l218 lab=ct2}
N 3620 450 3740 450 {lab=vss}
C {devices/lab_pin.sym} 3740 450 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 450 0 0 {name=MS2B
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
