v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in[1:0] dir=in}
L 7 -80 0 -60 0 {}
T {in[1:0]} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in}
L 7 -80 20 -60 20 {}
T {sel} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_b dir=in}
L 7 -80 40 -60 40 {}
T {sel_b} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 7 80 0 60 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 7 80 20 60 20 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
