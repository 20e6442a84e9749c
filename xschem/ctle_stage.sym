v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
L 7 80 0 100 0 {}
T {outp} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 80 20 100 20 {}
T {outn} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=calin dir=in}
L 7 -100 40 -80 40 {}
T {calin} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 7 -100 60 -80 60 {}
T {vbn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pd dir=in}
L 7 -100 80 -80 80 {}
T {pd} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cal dir=in}
L 7 -100 100 -80 100 {}
T {cal} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
L 7 -100 120 -80 120 {}
T {vdd} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
L 7 -100 140 -80 140 {}
T {vss} -75 134 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
