v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ramp_even}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=ramp_odd}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=therm}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=therm_b}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=mix}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vddpi}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
T {mixer unit: the unit node follows the even ramp when therm = 0 and the odd ramp when therm = 1, and drives its share of mix} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l61 lab=unit}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l62 lab=ramp_even}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l64 lab=therm_b}
T {least width, light ramp load} -40 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -220 0 1 {name=l65 lab=unit}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l66 lab=ramp_even}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l67 lab=vddpi}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l68 lab=therm}
T {least width, light ramp load} -40 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l69 lab=unit}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l70 lab=ramp_odd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l72 lab=therm}
T {least width, light ramp load} -40 -58 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l73 lab=unit}
C {devices/lab_pin.sym} 20 20 0 1 {name=l74 lab=ramp_odd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l75 lab=vddpi}
C {devices/lab_pin.sym} -20 50 0 0 {name=l76 lab=therm_b}
T {least width, light ramp load} -40 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5
L=0.15
W=1.05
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l77 lab=mix}
C {devices/lab_pin.sym} 20 170 0 1 {name=l78 lab=vddpi}
C {devices/lab_pin.sym} 20 200 0 1 {name=l79 lab=vddpi}
C {devices/lab_pin.sym} -20 200 0 0 {name=l80 lab=unit}
T {pull-up, sets the mix rise; 1.25 times the pull-down, so that a unit whose ramp fell early still moves the edge and the last steps into a quadrant boundary stay above 10 ps} -40 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 1 {name=l81 lab=mix}
C {devices/lab_pin.sym} 20 380 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} -20 350 0 0 {name=l84 lab=unit}
T {pull-down, mix falls ahead of the other slice's rise; 0.84 um keeps that lead at the typical corner against the wider pull-up} -40 392 0 0 0.2 0.2 {}
