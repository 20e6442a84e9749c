v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbn_ctle}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbn_pi}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=2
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {reference diode, 20 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=1
W=2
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
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=pmir}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {1:1 copy of iref} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
L=1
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
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 lab=pmir}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pmir}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
T {PMOS mirror diode} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
L=1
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
C {devices/lab_pin.sym} 920 30 2 0 {name=l13 lab=vbn_pi}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pmir}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=vdd}
T {20 uA into the vbn_pi diode} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
L=1
W=2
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
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=vbn_pi}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn_pi}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=vss}
T {size fixed by the interpolator} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6
L=1
W=32
nf=8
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
C {devices/lab_pin.sym} 1520 30 2 0 {name=l21 lab=vbn_ctle}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=pmir}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l24 lab=vdd}
T {160 uA, low impedance for pd restart} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7
L=0.5
W=11.2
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
C {devices/lab_pin.sym} 20 230 2 0 {name=l25 lab=vbn_ctle}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=vbn_ctle}
C {devices/lab_pin.sym} 20 290 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 260 2 0 {name=l28 lab=vss}
T {tails at 7.1x, set for their lower Vds} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l29 lab=vbn_pi}
C {devices/lab_pin.sym} 300 290 0 0 {name=l30 lab=vss}
T {holds vbn_pi against clock kickback} 320 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 260 0 0 {name=cwire1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 230 0 0 {name=l31 lab=vbn_ctle}
C {devices/lab_pin.sym} 600 290 0 0 {name=l32 lab=vss}
T {bias route to both stages} 620 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 260 0 0 {name=cwire2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 230 0 0 {name=l33 lab=vbn_pi}
C {devices/lab_pin.sym} 900 290 0 0 {name=l34 lab=vss}
T {bias route to the interpolator} 920 300 0 0 0.2 0.2 {}
