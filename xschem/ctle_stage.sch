v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=calin}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cal}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=srcp}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {wide for a low source drop at 0.8 mA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=srcn}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {matches M1} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=R3 W=2 L=13 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/5'"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=srcp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=srcn}
T {Rs 370 ohm with heads, DC gain near 0 dB} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=srcp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=srcn}
T {Cs 0.8 pF, boost matched to the channel} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
L=0.5
W=120
nf=12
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
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=srcp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=tailsig}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=vss}
T {0.8 mA at typical, 2x the bias diode} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
L=0.5
W=120
nf=12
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
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l17 lab=srcn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=tailsig}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l20 lab=vss}
T {matches M5} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3
L=0.15
W=24
nf=4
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
C {devices/lab_pin.sym} 20 230 2 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=calin}
C {devices/lab_pin.sym} 20 290 2 0 {name=l23 lab=srccal}
C {devices/lab_pin.sym} 20 260 2 0 {name=l24 lab=vss}
T {same current per side as M1, so same output CM} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4
L=0.15
W=24
nf=4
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
C {devices/lab_pin.sym} 320 230 2 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=calin}
C {devices/lab_pin.sym} 320 290 2 0 {name=l27 lab=srccal}
C {devices/lab_pin.sym} 320 260 2 0 {name=l28 lab=vss}
T {matches M3} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M7
L=0.5
W=240
nf=24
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
C {devices/lab_pin.sym} 620 230 2 0 {name=l29 lab=srccal}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=tailcal}
C {devices/lab_pin.sym} 620 290 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 260 2 0 {name=l32 lab=vss}
T {two tail units} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 260 0 0 {name=R1 W=3 L=16.72 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/8'"}
C {devices/lab_pin.sym} 900 230 0 0 {name=l33 lab=top}
C {devices/lab_pin.sym} 900 290 0 0 {name=l34 lab=outn}
T {305 ohm with heads, same unit as the bias replica} 920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 260 0 0 {name=R2 W=3 L=16.72 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/8'"}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l36 lab=outp}
T {matches R1} 1220 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 260 0 0 {name=R4 W=3 L=16.72 model=res_generic_po spiceprefix=X mult=6
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/8'"}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l37 lab=feed}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l38 lab=top}
T {six load units in parallel, CM drop of a third of the swing} 1520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M8
L=0.15
W=200
nf=20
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
C {devices/lab_pin.sym} 20 490 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 20 550 2 0 {name=l41 lab=feed}
C {devices/lab_pin.sym} 20 520 2 0 {name=l42 lab=vdd}
T {20 ohm, shared so it drops only CM} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M10
L=0.15
W=40
nf=4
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
C {devices/lab_pin.sym} 320 490 2 0 {name=l43 lab=tailsig}
C {devices/lab_pin.sym} 280 520 0 0 {name=l44 lab=cal_b}
C {devices/lab_pin.sym} 320 550 2 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 320 520 2 0 {name=l46 lab=vss}
T {wide, so the tail gates follow vbn after pd at ss cold} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 2 0 {name=l47 lab=tailsig}
C {devices/lab_pin.sym} 580 520 0 0 {name=l48 lab=cal}
C {devices/lab_pin.sym} 620 550 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 520 2 0 {name=l50 lab=vss}
T {holds signal tails off in cal} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M12
L=0.15
W=40
nf=4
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
C {devices/lab_pin.sym} 920 490 2 0 {name=l51 lab=tailcal}
C {devices/lab_pin.sym} 880 520 0 0 {name=l52 lab=cal}
C {devices/lab_pin.sym} 920 550 2 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 920 520 2 0 {name=l54 lab=vss}
T {matches M10} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 2 0 {name=l55 lab=tailcal}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l56 lab=cal_b}
C {devices/lab_pin.sym} 1220 550 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 520 2 0 {name=l58 lab=vss}
T {holds cal tail off} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=M14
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
C {devices/lab_pin.sym} 1520 490 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l60 lab=cal}
C {devices/lab_pin.sym} 1520 550 2 0 {name=l61 lab=cal_b}
C {devices/lab_pin.sym} 1520 520 2 0 {name=l62 lab=vdd}
T {minimum inverter} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M15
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
C {devices/lab_pin.sym} 20 750 2 0 {name=l63 lab=cal_b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l64 lab=cal}
C {devices/lab_pin.sym} 20 810 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 780 2 0 {name=l66 lab=vss}
T {minimum inverter} -60 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 780 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 750 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 300 810 0 0 {name=l68 lab=vss}
T {route to next stage} 320 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 780 0 0 {name=cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 750 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 600 810 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 900 780 0 0 {name=cwire3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 750 0 0 {name=l71 lab=srcp}
C {devices/lab_pin.sym} 900 810 0 0 {name=l72 lab=vss}
T {Rs, Cs and tail drains} 920 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 780 0 0 {name=cwire4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l73 lab=srcn}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 780 0 0 {name=C2 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l76 lab=vss}
T {output pole, 237 fF at ff low cap, sized there for the balance slope} 1520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 780 0 0 {name=C3 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l78 lab=vss}
T {matches C2} 1820 820 0 0 0.2 0.2 {}
