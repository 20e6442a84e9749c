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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=ramp_even dir=in}
L 7 100 0 80 0 {}
T {ramp_even} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ramp_odd dir=in}
L 7 100 20 80 20 {}
T {ramp_odd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=therm dir=in}
L 7 100 40 80 40 {}
T {therm} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=therm_b dir=in}
L 7 100 60 80 60 {}
T {therm_b} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=mix dir=out}
L 7 100 80 80 80 {}
T {mix} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vddpi dir=inout}
L 7 100 100 80 100 {}
T {vddpi} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 7 100 120 80 120 {}
T {vss} 75 114 0 1 0.15 0.15 {}
T {@symname} -70 -45 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
