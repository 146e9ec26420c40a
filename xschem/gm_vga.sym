v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=vc1 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=vc2 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -75 -26 0 0 0.2 0.2 {}
T {inn} -75 14 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vc1} -52 40 0 0 0.2 0.2 {}
T {vc2} 28 40 0 0 0.2 0.2 {}
T {vdd} -9 -56 0 0 0.2 0.2 {}
T {vss} -9 40 0 0 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
