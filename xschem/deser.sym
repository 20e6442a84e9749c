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
L 4 -80 400 80 400 {}
L 4 -80 -20 -80 400 {}
L 4 80 -20 80 400 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=de dir=in}
L 7 -100 0 -80 0 {}
T {de} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=do dir=in}
L 7 -100 20 -80 20 {}
T {do} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ee dir=in}
L 7 -100 40 -80 40 {}
T {ee} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=eo dir=in}
L 7 -100 60 -80 60 {}
T {eo} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ck0d dir=in}
L 7 -100 80 -80 80 {}
T {ck0d} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ck180d dir=in}
L 7 -100 100 -80 100 {}
T {ck180d} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rst_n dir=in}
L 7 -100 120 -80 120 {}
T {rst_n} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ck_en dir=in}
L 7 -100 140 -80 140 {}
T {ck_en} -75 135 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ck_en0 dir=out}
L 7 80 0 100 0 {}
T {ck_en0} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ck_en180 dir=out}
L 7 80 20 100 20 {}
T {ck_en180} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=data[7] dir=out}
L 7 80 40 100 40 {}
T {data[7]} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=data[6] dir=out}
L 7 80 60 100 60 {}
T {data[6]} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=data[5] dir=out}
L 7 80 80 100 80 {}
T {data[5]} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=data[4] dir=out}
L 7 80 100 100 100 {}
T {data[4]} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=data[3] dir=out}
L 7 80 120 100 120 {}
T {data[3]} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=data[2] dir=out}
L 7 80 140 100 140 {}
T {data[2]} 75 135 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=data[1] dir=out}
L 7 80 160 100 160 {}
T {data[1]} 75 155 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=data[0] dir=out}
L 7 80 180 100 180 {}
T {data[0]} 75 175 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=err[7] dir=out}
L 7 80 200 100 200 {}
T {err[7]} 75 195 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=err[6] dir=out}
L 7 80 220 100 220 {}
T {err[6]} 75 215 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=err[5] dir=out}
L 7 80 240 100 240 {}
T {err[5]} 75 235 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=err[4] dir=out}
L 7 80 260 100 260 {}
T {err[4]} 75 255 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=err[3] dir=out}
L 7 80 280 100 280 {}
T {err[3]} 75 275 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=err[2] dir=out}
L 7 80 300 100 300 {}
T {err[2]} 75 295 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=err[1] dir=out}
L 7 80 320 100 320 {}
T {err[1]} 75 315 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=err[0] dir=out}
L 7 80 340 100 340 {}
T {err[0]} 75 335 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=clk250 dir=out}
L 7 80 360 100 360 {}
T {clk250} 75 355 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=clk125 dir=out}
L 7 80 380 100 380 {}
T {clk125} 75 375 0 1 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
L 7 -100 160 -80 160 {}
T {vdd} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
L 7 -100 180 -80 180 {}
T {vss} -75 175 0 0 0.15 0.15 {}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 405 0 0 0.2 0.2 {}
