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
L 4 -80 520 80 520 {}
L 4 -80 -20 -80 520 {}
L 4 80 -20 80 520 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck_i dir=in}
L 7 -100 0 -80 0 {}
T {ck_i} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck_ib dir=in}
L 7 -100 20 -80 20 {}
T {ck_ib} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck_q dir=in}
L 7 -100 40 -80 40 {}
T {ck_q} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ck_qb dir=in}
L 7 -100 60 -80 60 {}
T {ck_qb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pi_sel[1] dir=in}
L 7 -100 80 -80 80 {}
T {pi_sel[1]} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=pi_sel[0] dir=in}
L 7 -100 100 -80 100 {}
T {pi_sel[0]} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pi_sel_b[1] dir=in}
L 7 -100 120 -80 120 {}
T {pi_sel_b[1]} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pi_sel_b[0] dir=in}
L 7 -100 140 -80 140 {}
T {pi_sel_b[0]} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=pi_therm[7] dir=in}
L 7 -100 160 -80 160 {}
T {pi_therm[7]} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=pi_therm[6] dir=in}
L 7 -100 180 -80 180 {}
T {pi_therm[6]} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pi_therm[5] dir=in}
L 7 -100 200 -80 200 {}
T {pi_therm[5]} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=pi_therm[4] dir=in}
L 7 -100 220 -80 220 {}
T {pi_therm[4]} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=pi_therm[3] dir=in}
L 7 -100 240 -80 240 {}
T {pi_therm[3]} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=pi_therm[2] dir=in}
L 7 -100 260 -80 260 {}
T {pi_therm[2]} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=pi_therm[1] dir=in}
L 7 -100 280 -80 280 {}
T {pi_therm[1]} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=pi_therm[0] dir=in}
L 7 -100 300 -80 300 {}
T {pi_therm[0]} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=pi_therm_b[7] dir=in}
L 7 -100 320 -80 320 {}
T {pi_therm_b[7]} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=pi_therm_b[6] dir=in}
L 7 -100 340 -80 340 {}
T {pi_therm_b[6]} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=pi_therm_b[5] dir=in}
L 7 -100 360 -80 360 {}
T {pi_therm_b[5]} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=pi_therm_b[4] dir=in}
L 7 -100 380 -80 380 {}
T {pi_therm_b[4]} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=pi_therm_b[3] dir=in}
L 7 -100 400 -80 400 {}
T {pi_therm_b[3]} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=pi_therm_b[2] dir=in}
L 7 -100 420 -80 420 {}
T {pi_therm_b[2]} -75 414 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=pi_therm_b[1] dir=in}
L 7 -100 440 -80 440 {}
T {pi_therm_b[1]} -75 434 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=pi_therm_b[0] dir=in}
L 7 -100 460 -80 460 {}
T {pi_therm_b[0]} -75 454 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=vbn_pi dir=in}
L 7 -100 480 -80 480 {}
T {vbn_pi} -75 474 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=mix dir=out}
L 7 100 0 80 0 {}
T {mix} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vddpi dir=inout}
L 7 100 20 80 20 {}
T {vddpi} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 7 100 40 80 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -70 -45 0 0 0.2 0.2 {}
T {@name} -70 525 0 0 0.2 0.2 {}
