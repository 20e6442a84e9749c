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
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pmir}
C {devices/lab_pin.sym} 620 30 2 0 {name=l11 lab=pmir}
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
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pmir}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=vbn_pi}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 lab=vbn_pi}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 lab=vss}
T {holds vbn_pi against clock kickback} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6
L=0.5
W=48
nf=4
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
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 20 290 2 0 {name=l25 lab=rep}
C {devices/lab_pin.sym} 20 260 2 0 {name=l26 lab=vdd}
T {drives the replica, 100 uA at typical} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 260 0 0 {name=R1[15:0] W=3 L=16.72 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/8'"}
C {devices/lab_pin.sym} 300 230 0 0 {name=l27 lab=rep,string[14:0]}
C {devices/lab_pin.sym} 300 290 0 0 {name=l28 lab=string[14:0],vss}
T {16 ctle load units in series, same width and heads} 320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M7
L=0.5
W=192
nf=16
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
C {devices/lab_pin.sym} 620 230 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 620 290 2 0 {name=l31 lab=vbn_ctle}
C {devices/lab_pin.sym} 620 260 2 0 {name=l32 lab=vdd}
T {4x M6 into the tail diode} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M8
L=0.5
W=60
nf=6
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
C {devices/lab_pin.sym} 920 230 2 0 {name=l33 lab=vbn_ctle}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 lab=vbn_ctle}
C {devices/lab_pin.sym} 920 290 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 260 2 0 {name=l36 lab=vss}
T {tails at 2x, low impedance for pd restart} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l37 lab=vbn_ctle}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l38 lab=vss}
T {2 pF, absorbs tail kickback} 1220 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R2[6:0] W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l39 lab=vdd,divider[5:0]}
C {devices/lab_pin.sym} 0 550 0 0 {name=l40 lab=divider[5:0],vss}
C {devices/lab_pin.sym} -20 520 2 0 {name=l41 lab=vss}
T {7 units, ref at divider[1]} 20 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l42 lab=divider[1]}
C {devices/lab_pin.sym} 300 550 0 0 {name=l43 lab=vss}
T {ref filter} 320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M9
L=1
W=16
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
C {devices/lab_pin.sym} 620 490 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 580 520 0 0 {name=l45 lab=pmir}
C {devices/lab_pin.sym} 620 550 2 0 {name=l46 lab=otat}
C {devices/lab_pin.sym} 620 520 2 0 {name=l47 lab=vdd}
T {80 uA tail} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M10
L=0.5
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
C {devices/lab_pin.sym} 920 490 2 0 {name=l48 lab=otat}
C {devices/lab_pin.sym} 880 520 0 0 {name=l49 lab=rep}
C {devices/lab_pin.sym} 920 550 2 0 {name=l50 lab=otad}
C {devices/lab_pin.sym} 920 520 2 0 {name=l51 lab=vdd}
T {rep on the mirror side, non-inverting} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M11
L=0.5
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
C {devices/lab_pin.sym} 1220 490 2 0 {name=l52 lab=otat}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l53 lab=divider[1]}
C {devices/lab_pin.sym} 1220 550 2 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 1220 520 2 0 {name=l55 lab=vdd}
T {matches M10} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M12
L=1
W=8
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
C {devices/lab_pin.sym} 1520 490 2 0 {name=l56 lab=otad}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l57 lab=otad}
C {devices/lab_pin.sym} 1520 550 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1520 520 2 0 {name=l59 lab=vss}
T {mirror, still saturated at vbp = 0.47 V (ss cold)} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M13
L=1
W=8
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
C {devices/lab_pin.sym} 20 750 2 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} -20 780 0 0 {name=l61 lab=otad}
C {devices/lab_pin.sym} 20 810 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 780 2 0 {name=l63 lab=vss}
T {matches M12} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 750 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 300 810 0 0 {name=l65 lab=vdd}
T {dominant pole on vbp} 320 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 780 0 0 {name=cwire1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 750 0 0 {name=l66 lab=vbn_ctle}
C {devices/lab_pin.sym} 600 810 0 0 {name=l67 lab=vss}
T {bias route to both stages} 620 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 780 0 0 {name=cwire2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 750 0 0 {name=l68 lab=vbn_pi}
C {devices/lab_pin.sym} 900 810 0 0 {name=l69 lab=vss}
T {bias route to the interpolator} 920 820 0 0 0.2 0.2 {}
