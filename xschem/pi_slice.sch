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
W=4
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
T {quick reset, so mix falls well ahead of the other slice's rise at ss_n40C} 410 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -270 0 0 {name=M10
L=0.15
W=3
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
T {switch, small drop under the doubled tail} 410 -228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -140 0 0 {name=M11
L=0.3
W=10
nf=1
mult=2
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
T {two 10 um fingers set the falling ramp on about 20 fF of drawn wiring} 410 -98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 50 0 0 {name=M12
L=0.15
W=4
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
T {quick reset, so mix falls well ahead of the other slice's rise at ss_n40C} 410 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 180 0 0 {name=M13
L=0.15
W=3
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
T {switch, small drop under the doubled tail} 410 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 310 0 0 {name=M14
L=0.3
W=10
nf=1
mult=2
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
T {two 10 um fingers set the falling ramp on about 20 fF of drawn wiring} 410 352 0 0 0.2 0.2 {}
T {mixer units, unit k on the odd ramp when pi_therm[k] = 1} 900 -520 0 0 0.2 0.2 {}
C {pi_unit.sym} 900 -400 0 0 {name=xunit[7:0]}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=lu0 lab=ramp_even}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=lu1 lab=ramp_odd}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=lu2 lab=pi_therm[7:0]}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=lu3 lab=pi_therm_b[7:0]}
C {devices/lab_pin.sym} 1000 -320 0 1 {name=lu4 lab=mix}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=lu5 lab=vddpi}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=lu6 lab=vss}
