v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
T {inn} -75 14 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
T {outp} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {outn} 75 14 0 1 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=in}
T {vcm} -75 34 0 0 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
T {vdd} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vss} 75 54 0 1 0.2 0.2 {}
L 7 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vsub dir=inout}
T {vsub} 75 74 0 1 0.2 0.2 {}
