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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
L 7 -100 0 -80 0 {}
T {iref} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn_ctle dir=out}
L 7 80 0 100 0 {}
T {vbn_ctle} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vbn_pi dir=out}
L 7 80 20 100 20 {}
T {vbn_pi} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
L 7 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
