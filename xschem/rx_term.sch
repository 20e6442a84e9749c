v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcm_fast}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=10 L=8.25 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/29'"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {50 ohm with heads (r)} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=R2 W=10 L=8.25 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/29'"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vcm}
T {matches R1} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 580 0 2 0 {name=l7 lab=vss}
T {3.3 k unit} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R4 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 lab=lower}
C {devices/lab_pin.sym} 880 0 2 0 {name=l10 lab=vss}
T {two units, 2/3 of vdd} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R5 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=lower}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l13 lab=vss}
T {matches R4} 1220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l15 lab=vss}
T {centre tap decoupling} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M1
L=0.15
W=480
nf=40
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
C {devices/lab_pin.sym} 20 290 2 0 {name=l16 lab=fastup}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 lab=vcm_fast_b}
C {devices/lab_pin.sym} 20 230 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 260 2 0 {name=l19 lab=vdd}
T {8 ohm, a sixth of its leg} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 260 0 0 {name=R6 W=10 L=6.2 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/29'"}
C {devices/lab_pin.sym} 300 230 0 0 {name=l20 lab=fastup}
C {devices/lab_pin.sym} 300 290 0 0 {name=l21 lab=vcm}
T {40 ohm, 48 ohm leg with M1} 320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 260 0 0 {name=R7 W=5 L=6.2 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/14'"}
C {devices/lab_pin.sym} 600 230 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 600 290 0 0 {name=l23 lab=fastdown}
T {half the width of R6, so body and heads are both twice R6} 620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M2
L=0.15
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
C {devices/lab_pin.sym} 920 230 2 0 {name=l24 lab=fastdown}
C {devices/lab_pin.sym} 880 260 0 0 {name=l25 lab=vcm_fast}
C {devices/lab_pin.sym} 920 290 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 920 260 2 0 {name=l27 lab=vss}
T {16 ohm, twice M1, 32 ohm Thevenin} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M3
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
C {devices/lab_pin.sym} 1220 290 2 0 {name=l28 lab=vcm_fast_b}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l29 lab=vcm_fast}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1220 260 2 0 {name=l31 lab=vdd}
T {minimum inverter} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M4
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 230 2 0 {name=l32 lab=vcm_fast_b}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l33 lab=vcm_fast}
C {devices/lab_pin.sym} 1520 290 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1520 260 2 0 {name=l35 lab=vss}
T {minimum inverter} 1440 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=cwire1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 0 550 0 0 {name=l37 lab=vss}
T {centre tap route} 20 560 0 0 0.2 0.2 {}
