v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=mix}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=mid_other}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ck_en}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=ckd}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=mid}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vddclk}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {shared first stage} 0 -320 0 0 0.2 0.2 {}
T {slicer branch, gated} 400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vddclk}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vddclk}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=mix}
T {4 um, a high threshold keeps the sensed mix pulse under half a period} -40 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2
L=0.15
W=2.2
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l8 lab=mix}
T {shared stage, light load on mix; 2.2 um lowers the threshold on mix, so that the first units to switch count more and the settled step into a quadrant boundary stays above 10 ps at ss_n40C_1v71} -40 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -170 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l10 lab=vddclk}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l11 lab=vddclk}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=mid}
T {two slicer clock inputs and their 20 fF route} 360 -158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 -20 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l14 lab=vddclk}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l15 lab=vddclk}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l16 lab=ck_en}
T {two slicer clock inputs and their 20 fF route} 360 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 lab=ck}
C {devices/lab_pin.sym} 420 130 0 1 {name=l18 lab=stack}
C {devices/lab_pin.sym} 420 100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l20 lab=mid}
T {two slicer clock inputs and their 20 fF route} 360 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 lab=stack}
C {devices/lab_pin.sym} 420 280 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l24 lab=ck_en}
T {two slicer clock inputs and their 20 fF route} 360 292 0 0 0.2 0.2 {}
T {deserialiser branch} 400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M7
L=0.15
W=6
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
C {devices/lab_pin.sym} 420 530 0 1 {name=l27 lab=ckd}
C {devices/lab_pin.sym} 420 470 0 1 {name=l28 lab=vddclk}
C {devices/lab_pin.sym} 420 500 0 1 {name=l29 lab=vddclk}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=mid}
T {deserialiser clock pins and their 20 fF route} 360 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 620 0 1 {name=l31 lab=ckd}
C {devices/lab_pin.sym} 420 680 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 420 650 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 380 650 0 0 {name=l34 lab=mid}
T {deserialiser clock pins and their 20 fF route} 360 692 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l40 lab=mid}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l43 lab=mid_other}
T {4 um outweighs M1, so mid stays under 0.2 V after the early fall of mix and rises only when the other chain's mid falls} 160 -8 0 0 0.2 0.2 {}
