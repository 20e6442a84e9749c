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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 7 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}
L 7 -80 20 -60 20 {}
T {inp} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
L 7 -80 40 -60 40 {}
T {inn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=auxp dir=in}
L 7 -80 60 -60 60 {}
T {auxp} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=auxn dir=in}
L 7 -80 80 -60 80 {}
T {auxn} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim[5] dir=in}
L 7 -80 100 -60 100 {}
T {trim[5]} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim[4] dir=in}
L 7 -80 120 -60 120 {}
T {trim[4]} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim[3] dir=in}
L 7 -80 140 -60 140 {}
T {trim[3]} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim[2] dir=in}
L 7 -80 160 -60 160 {}
T {trim[2]} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim[1] dir=in}
L 7 -80 180 -60 180 {}
T {trim[1]} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim[0] dir=in}
L 7 -80 200 -60 200 {}
T {trim[0]} -55 194 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 7 80 0 60 0 {}
T {q} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
L 7 80 20 60 20 {}
T {qb} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 7 80 40 60 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 7 80 60 60 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 225 0 0 0.2 0.2 {}
