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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck0d dir=in}
L 7 -80 0 -60 0 {}
T {ck0d} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pi_sel[1:0] dir=in}
L 7 -80 20 -60 20 {}
T {pi_sel[1:0]} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pi_therm[7:0] dir=in}
L 7 -80 40 -60 40 {}
T {pi_therm[7:0]} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=sel[1:0] dir=out}
L 7 80 0 60 0 {}
T {sel[1:0]} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=sel_b[1:0] dir=out}
L 7 80 20 60 20 {}
T {sel_b[1:0]} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=therm[7:0] dir=out}
L 7 80 40 60 40 {}
T {therm[7:0]} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=therm_b[7:0] dir=out}
L 7 80 60 60 60 {}
T {therm_b[7:0]} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 7 80 80 60 80 {}
T {vdd} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 7 80 100 60 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 185 0 0 0.2 0.2 {}
