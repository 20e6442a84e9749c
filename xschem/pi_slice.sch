v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ck_i}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ck_ib}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ck_q}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=ck_qb}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=pi_sel[1]}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=pi_sel[0]}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=pi_sel_b[1]}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=pi_sel_b[0]}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=pi_therm[7]}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=pi_therm[6]}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=pi_therm[5]}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=pi_therm[4]}
C {devices/ipin.sym} -400 80 0 0 {name=p13 lab=pi_therm[3]}
C {devices/ipin.sym} -400 120 0 0 {name=p14 lab=pi_therm[2]}
C {devices/ipin.sym} -400 160 0 0 {name=p15 lab=pi_therm[1]}
C {devices/ipin.sym} -400 200 0 0 {name=p16 lab=pi_therm[0]}
C {devices/ipin.sym} -400 240 0 0 {name=p17 lab=pi_therm_b[7]}
C {devices/ipin.sym} -400 280 0 0 {name=p18 lab=pi_therm_b[6]}
C {devices/ipin.sym} -400 320 0 0 {name=p19 lab=pi_therm_b[5]}
C {devices/ipin.sym} -400 360 0 0 {name=p20 lab=pi_therm_b[4]}
C {devices/ipin.sym} -400 400 0 0 {name=p21 lab=pi_therm_b[3]}
C {devices/ipin.sym} -400 440 0 0 {name=p22 lab=pi_therm_b[2]}
C {devices/ipin.sym} -400 480 0 0 {name=p23 lab=pi_therm_b[1]}
C {devices/ipin.sym} -400 520 0 0 {name=p24 lab=pi_therm_b[0]}
C {devices/ipin.sym} -400 560 0 0 {name=p25 lab=vbn_pi}
C {devices/opin.sym} -400 600 0 0 {name=p26 lab=mix}
C {devices/iopin.sym} -400 640 0 0 {name=p27 lab=vddpi}
C {devices/iopin.sym} -400 680 0 0 {name=p28 lab=vss}
T {quadrant muxes} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=even}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=ck_i}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l4 lab=pi_sel_b[0]}
T {wide enough for the 50 ps bench edges} -40 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M2
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l5 lab=even}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l6 lab=ck_i}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 lab=vddpi}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l8 lab=pi_sel[0]}
T {wide enough for the 50 ps bench edges} -40 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=even}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=ck_ib}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=pi_sel[0]}
T {wide enough for the 50 ps bench edges} -40 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M4
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 0 1 {name=l13 lab=even}
C {devices/lab_pin.sym} 20 20 0 1 {name=l14 lab=ck_ib}
C {devices/lab_pin.sym} 20 50 0 1 {name=l15 lab=vddpi}
C {devices/lab_pin.sym} -20 50 0 0 {name=l16 lab=pi_sel_b[0]}
T {wide enough for the 50 ps bench edges} -40 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=odd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=ck_q}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 lab=pi_sel_b[1]}
T {wide enough for the 50 ps bench edges} -40 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M6
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 380 0 1 {name=l21 lab=odd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l22 lab=ck_q}
C {devices/lab_pin.sym} 20 350 0 1 {name=l23 lab=vddpi}
C {devices/lab_pin.sym} -20 350 0 0 {name=l24 lab=pi_sel[1]}
T {wide enough for the 50 ps bench edges} -40 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M7
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=odd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 lab=ck_qb}
C {devices/lab_pin.sym} 20 500 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l28 lab=pi_sel[1]}
T {wide enough for the 50 ps bench edges} -40 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M8
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 680 0 1 {name=l29 lab=odd}
C {devices/lab_pin.sym} 20 620 0 1 {name=l30 lab=ck_qb}
C {devices/lab_pin.sym} 20 650 0 1 {name=l31 lab=vddpi}
C {devices/lab_pin.sym} -20 650 0 0 {name=l32 lab=pi_sel_b[1]}
T {wide enough for the 50 ps bench edges} -40 692 0 0 0.2 0.2 {}
T {starved slew stages} 450 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=M9
L=0.15
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l33 lab=ramp_even}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l34 lab=vddpi}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l35 lab=vddpi}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l36 lab=even}
T {quick reset, rising ramp is not mixed} 410 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -270 0 0 {name=M10
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l37 lab=ramp_even}
C {devices/lab_pin.sym} 470 -240 0 1 {name=l38 lab=tail_even}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 430 -270 0 0 {name=l40 lab=even}
T {switch, small drop under the tail} 410 -228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -140 0 0 {name=M11
L=0.3
W=10
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l41 lab=tail_even}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 470 -140 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 430 -140 0 0 {name=l44 lab=vbn_pi}
T {sets the falling ramp, about 140 ps 80-20} 410 -98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 50 0 0 {name=M12
L=0.15
W=2
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 80 0 1 {name=l45 lab=ramp_odd}
C {devices/lab_pin.sym} 470 20 0 1 {name=l46 lab=vddpi}
C {devices/lab_pin.sym} 470 50 0 1 {name=l47 lab=vddpi}
C {devices/lab_pin.sym} 430 50 0 0 {name=l48 lab=odd}
T {quick reset, rising ramp is not mixed} 410 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 180 0 0 {name=M13
L=0.15
W=1.0
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 150 0 1 {name=l49 lab=ramp_odd}
C {devices/lab_pin.sym} 470 210 0 1 {name=l50 lab=tail_odd}
C {devices/lab_pin.sym} 470 180 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 430 180 0 0 {name=l52 lab=odd}
T {switch, small drop under the tail} 410 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 310 0 0 {name=M14
L=0.3
W=10
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 280 0 1 {name=l53 lab=tail_odd}
C {devices/lab_pin.sym} 470 340 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 470 310 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 430 310 0 0 {name=l56 lab=vbn_pi}
T {sets the falling ramp, about 140 ps 80-20} 410 352 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=cwire1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l57 lab=ramp_even}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l58 lab=vss}
T {route to eight units} 850 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 150 0 0 {name=cwire2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 120 0 1 {name=l59 lab=ramp_odd}
C {devices/lab_pin.sym} 800 180 0 1 {name=l60 lab=vss}
T {route to eight units} 850 140 0 0 0.2 0.2 {}
T {mixer units, unit k on the odd ramp when pi_therm[k] = 1} 900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l61 lab=unit0}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l62 lab=ramp_even}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l64 lab=pi_therm_b[0]}
T {least width, light ramp load} 860 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l65 lab=unit0}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l66 lab=ramp_even}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l67 lab=vddpi}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l68 lab=pi_therm[0]}
T {least width, light ramp load} 860 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l69 lab=unit0}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l70 lab=ramp_odd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l72 lab=pi_therm[0]}
T {least width, light ramp load} 860 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 80 0 1 {name=l73 lab=unit0}
C {devices/lab_pin.sym} 920 20 0 1 {name=l74 lab=ramp_odd}
C {devices/lab_pin.sym} 920 50 0 1 {name=l75 lab=vddpi}
C {devices/lab_pin.sym} 880 50 0 0 {name=l76 lab=pi_therm_b[0]}
T {least width, light ramp load} 860 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M19
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l77 lab=mix}
C {devices/lab_pin.sym} 920 170 0 1 {name=l78 lab=vddpi}
C {devices/lab_pin.sym} 920 200 0 1 {name=l79 lab=vddpi}
C {devices/lab_pin.sym} 880 200 0 0 {name=l80 lab=unit0}
T {pull-up, sets the mix rise} 860 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 320 0 1 {name=l81 lab=mix}
C {devices/lab_pin.sym} 920 380 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 920 350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 880 350 0 0 {name=l84 lab=unit0}
T {least width pull-down} 860 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l85 lab=unit1}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l86 lab=ramp_even}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l88 lab=pi_therm_b[1]}
T {least width, light ramp load} 1260 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l89 lab=unit1}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l90 lab=ramp_even}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l91 lab=vddpi}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l92 lab=pi_therm[1]}
T {least width, light ramp load} 1260 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l93 lab=unit1}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l94 lab=ramp_odd}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l96 lab=pi_therm[1]}
T {least width, light ramp load} 1260 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 50 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l97 lab=unit1}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l98 lab=ramp_odd}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l99 lab=vddpi}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l100 lab=pi_therm_b[1]}
T {least width, light ramp load} 1260 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M25
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l101 lab=mix}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l102 lab=vddpi}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l103 lab=vddpi}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l104 lab=unit1}
T {pull-up, sets the mix rise} 1260 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l105 lab=mix}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l108 lab=unit1}
T {least width pull-down} 1260 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=M27
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l109 lab=unit2}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l110 lab=ramp_even}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l112 lab=pi_therm_b[2]}
T {least width, light ramp load} 1660 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l113 lab=unit2}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l114 lab=ramp_even}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l115 lab=vddpi}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l116 lab=pi_therm[2]}
T {least width, light ramp load} 1660 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l117 lab=unit2}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l118 lab=ramp_odd}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l120 lab=pi_therm[2]}
T {least width, light ramp load} 1660 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 50 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l121 lab=unit2}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l122 lab=ramp_odd}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l123 lab=vddpi}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l124 lab=pi_therm_b[2]}
T {least width, light ramp load} 1660 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M31
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l125 lab=mix}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l126 lab=vddpi}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l127 lab=vddpi}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l128 lab=unit2}
T {pull-up, sets the mix rise} 1660 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l129 lab=mix}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l132 lab=unit2}
T {least width pull-down} 1660 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l133 lab=unit3}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l134 lab=ramp_even}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l136 lab=pi_therm_b[3]}
T {least width, light ramp load} 2060 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=M34
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l137 lab=unit3}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l138 lab=ramp_even}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l139 lab=vddpi}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l140 lab=pi_therm[3]}
T {least width, light ramp load} 2060 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l141 lab=unit3}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l142 lab=ramp_odd}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l144 lab=pi_therm[3]}
T {least width, light ramp load} 2060 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 50 0 0 {name=M36
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l145 lab=unit3}
C {devices/lab_pin.sym} 2120 20 0 1 {name=l146 lab=ramp_odd}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l147 lab=vddpi}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l148 lab=pi_therm_b[3]}
T {least width, light ramp load} 2060 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M37
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l149 lab=mix}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l150 lab=vddpi}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l151 lab=vddpi}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l152 lab=unit3}
T {pull-up, sets the mix rise} 2060 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=M38
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l153 lab=mix}
C {devices/lab_pin.sym} 2120 380 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l156 lab=unit3}
T {least width pull-down} 2060 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=M39
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l157 lab=unit4}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l158 lab=ramp_even}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l160 lab=pi_therm_b[4]}
T {least width, light ramp load} 2460 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 0 {name=M40
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l161 lab=unit4}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l162 lab=ramp_even}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l163 lab=vddpi}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l164 lab=pi_therm[4]}
T {least width, light ramp load} 2460 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=M41
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l165 lab=unit4}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l166 lab=ramp_odd}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l168 lab=pi_therm[4]}
T {least width, light ramp load} 2460 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 50 0 0 {name=M42
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l169 lab=unit4}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l170 lab=ramp_odd}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l171 lab=vddpi}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l172 lab=pi_therm_b[4]}
T {least width, light ramp load} 2460 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=M43
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l173 lab=mix}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l174 lab=vddpi}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l175 lab=vddpi}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l176 lab=unit4}
T {pull-up, sets the mix rise} 2460 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 350 0 0 {name=M44
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 320 0 1 {name=l177 lab=mix}
C {devices/lab_pin.sym} 2520 380 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l180 lab=unit4}
T {least width pull-down} 2460 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -400 0 0 {name=M45
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l181 lab=unit5}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l182 lab=ramp_even}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l184 lab=pi_therm_b[5]}
T {least width, light ramp load} 2860 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=M46
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l185 lab=unit5}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l186 lab=ramp_even}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l187 lab=vddpi}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l188 lab=pi_therm[5]}
T {least width, light ramp load} 2860 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M47
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l189 lab=unit5}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l190 lab=ramp_odd}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l192 lab=pi_therm[5]}
T {least width, light ramp load} 2860 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 50 0 0 {name=M48
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 80 0 1 {name=l193 lab=unit5}
C {devices/lab_pin.sym} 2920 20 0 1 {name=l194 lab=ramp_odd}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l195 lab=vddpi}
C {devices/lab_pin.sym} 2880 50 0 0 {name=l196 lab=pi_therm_b[5]}
T {least width, light ramp load} 2860 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=M49
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l197 lab=mix}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l198 lab=vddpi}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l199 lab=vddpi}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l200 lab=unit5}
T {pull-up, sets the mix rise} 2860 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 350 0 0 {name=M50
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 320 0 1 {name=l201 lab=mix}
C {devices/lab_pin.sym} 2920 380 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2920 350 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2880 350 0 0 {name=l204 lab=unit5}
T {least width pull-down} 2860 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -400 0 0 {name=M51
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l205 lab=unit6}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l206 lab=ramp_even}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l208 lab=pi_therm_b[6]}
T {least width, light ramp load} 3260 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -250 0 0 {name=M52
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l209 lab=unit6}
C {devices/lab_pin.sym} 3320 -280 0 1 {name=l210 lab=ramp_even}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l211 lab=vddpi}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l212 lab=pi_therm[6]}
T {least width, light ramp load} 3260 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=M53
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l213 lab=unit6}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l214 lab=ramp_odd}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l216 lab=pi_therm[6]}
T {least width, light ramp load} 3260 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 50 0 0 {name=M54
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 80 0 1 {name=l217 lab=unit6}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l218 lab=ramp_odd}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l219 lab=vddpi}
C {devices/lab_pin.sym} 3280 50 0 0 {name=l220 lab=pi_therm_b[6]}
T {least width, light ramp load} 3260 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=M55
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l221 lab=mix}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l222 lab=vddpi}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l223 lab=vddpi}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l224 lab=unit6}
T {pull-up, sets the mix rise} 3260 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 350 0 0 {name=M56
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 320 0 1 {name=l225 lab=mix}
C {devices/lab_pin.sym} 3320 380 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3320 350 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 3280 350 0 0 {name=l228 lab=unit6}
T {least width pull-down} 3260 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -400 0 0 {name=M57
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l229 lab=unit7}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l230 lab=ramp_even}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l232 lab=pi_therm_b[7]}
T {least width, light ramp load} 3660 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -250 0 0 {name=M58
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -220 0 1 {name=l233 lab=unit7}
C {devices/lab_pin.sym} 3720 -280 0 1 {name=l234 lab=ramp_even}
C {devices/lab_pin.sym} 3720 -250 0 1 {name=l235 lab=vddpi}
C {devices/lab_pin.sym} 3680 -250 0 0 {name=l236 lab=pi_therm[7]}
T {least width, light ramp load} 3660 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=M59
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l237 lab=unit7}
C {devices/lab_pin.sym} 3720 -70 0 1 {name=l238 lab=ramp_odd}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l240 lab=pi_therm[7]}
T {least width, light ramp load} 3660 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 50 0 0 {name=M60
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 80 0 1 {name=l241 lab=unit7}
C {devices/lab_pin.sym} 3720 20 0 1 {name=l242 lab=ramp_odd}
C {devices/lab_pin.sym} 3720 50 0 1 {name=l243 lab=vddpi}
C {devices/lab_pin.sym} 3680 50 0 0 {name=l244 lab=pi_therm_b[7]}
T {least width, light ramp load} 3660 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 200 0 0 {name=M61
L=0.15
W=0.84
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l245 lab=mix}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l246 lab=vddpi}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l247 lab=vddpi}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l248 lab=unit7}
T {pull-up, sets the mix rise} 3660 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 350 0 0 {name=M62
L=0.15
W=0.42
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l249 lab=mix}
C {devices/lab_pin.sym} 3720 380 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 3680 350 0 0 {name=l252 lab=unit7}
T {least width pull-down} 3660 392 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 550 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 520 0 1 {name=l253 lab=mix}
C {devices/lab_pin.sym} 900 580 0 1 {name=l254 lab=vss}
T {summing node across the units} 950 540 0 0 0.2 0.2 {}
