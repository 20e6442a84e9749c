v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=mix_a}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=mix_b}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vddclk}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vddpi}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {cross-coupled keepers} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=1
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=mix_b}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vddpi}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vddpi}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=mix_a}
T {long and narrow, weak against the units} -40 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2
L=1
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=mix_b}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l8 lab=mix_a}
T {long and narrow, weak against the units} -40 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3
L=1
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
C {devices/lab_pin.sym} 420 -170 0 1 {name=l9 lab=mix_a}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l10 lab=vddpi}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l11 lab=vddpi}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=mix_b}
T {long and narrow, weak against the units} 360 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M4
L=1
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l13 lab=mix_a}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l16 lab=mix_b}
T {long and narrow, weak against the units} 360 -8 0 0 0.2 0.2 {}
T {vddpi filter} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 250 0 0 {name=R1 W=5 L=5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l17 lab=vddclk}
C {devices/lab_pin.sym} 0 280 0 1 {name=l18 lab=vddpi}
T {about 48 ohm, 21 mV drop at ss} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5
L=5
W=20
nf=1
mult=72
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 280 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=vddpi}
T {about 60 pF, over 10 dB at 243 MHz} 360 292 0 0 0.2 0.2 {}
