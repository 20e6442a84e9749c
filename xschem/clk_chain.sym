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
B 5 -102.5 -2.5 -97.5 2.5 {name=mix dir=in}
L 7 -100 0 -80 0 {}
T {mix} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=mid_other dir=in}
L 7 -100 20 -80 20 {}
T {mid_other} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck_en dir=in}
L 7 -100 40 -80 40 {}
T {ck_en} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ck dir=out}
L 7 100 0 80 0 {}
T {ck} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ckd dir=out}
L 7 100 20 80 20 {}
T {ckd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=mid dir=out}
L 7 100 40 80 40 {}
T {mid} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vddclk dir=inout}
L 7 100 60 80 60 {}
T {vddclk} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 7 100 80 80 80 {}
T {vss} 75 74 0 1 0.15 0.15 {}
T {@symname} -70 -45 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
