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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=level[5] dir=in}
L 7 -80 0 -60 0 {}
T {level[5]} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=level[4] dir=in}
L 7 -80 20 -60 20 {}
T {level[4]} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=level[3] dir=in}
L 7 -80 40 -60 40 {}
T {level[3]} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=level[2] dir=in}
L 7 -80 60 -60 60 {}
T {level[2]} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=level[1] dir=in}
L 7 -80 80 -60 80 {}
T {level[1]} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=level[0] dir=in}
L 7 -80 100 -60 100 {}
T {level[0]} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=lvl dir=out}
L 7 80 0 60 0 {}
T {lvl} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=lvl_ref dir=out}
L 7 80 20 60 20 {}
T {lvl_ref} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 7 80 40 60 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 7 80 60 60 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
