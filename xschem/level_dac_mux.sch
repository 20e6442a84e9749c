v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=in[1:0]}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=sel}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=sel_b}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M0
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
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=in[0]}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {lower tap, on when sel is low} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=M1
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
C {devices/lab_pin.sym} 380 70 0 0 {name=l5 lab=in[1]}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 lab=sel_b}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=vdd}
T {4 um, seven in series settle a full-scale step in 20 ns} 390 40 0 0 0.2 0.2 {}
