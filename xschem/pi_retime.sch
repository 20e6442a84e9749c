v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=ck0d}
C {devices/ipin.sym} -400 140 0 0 {name=p2 lab=pi_sel[1:0]}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=pi_therm[7:0]}
C {devices/opin.sym} -400 220 0 0 {name=p4 lab=sel[1:0]}
C {devices/opin.sym} -400 260 0 0 {name=p5 lab=sel_b[1:0]}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=therm[7:0]}
C {devices/opin.sym} -400 340 0 0 {name=p7 lab=therm_b[7:0]}
C {devices/iopin.sym} -400 380 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 420 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 300 100 0 0 {name=xfirst[9:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 90 0 0 {name=l3 lab=ck0d}
C {devices/lab_pin.sym} 210 110 0 0 {name=l4 lab=pi_sel[1:0],pi_therm[7:0]}
C {devices/lab_pin.sym} 390 90 0 1 {name=l5 lab=held[9:0]}
T {the logic's word arrives at any instant of the ck0d period, so this rank may resolve late and} 210 20 0 0 0.2 0.2 {}
T {has a whole period to settle; the least flop, it drives one flop input} 210 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 700 100 0 0 {name=xsecond[9:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 90 0 0 {name=l6 lab=ck0d}
C {devices/lab_pin.sym} 610 110 0 0 {name=l7 lab=held[9:0]}
C {devices/lab_pin.sym} 790 90 0 1 {name=l8 lab=applied[9:0]}
C {devices/lab_pin.sym} 790 110 0 1 {name=l9 lab=applied_b[9:0]}
T {both rails of a control from one flop, so a mixer unit never sees both gates on or both off} 610 20 0 0 0.2 0.2 {}
T {for a period, and every control moves at one instant after a ck0d edge} 610 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 1000 90 0 0 {name=xdrive[9:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 90 0 0 {name=l10 lab=applied_b[9:0]}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l11 lab=sel[1:0],therm[7:0]}
C {sky130_stdcells/clkinv_2.sym} 1000 170 0 0 {name=xdrive_b[9:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 170 0 0 {name=l12 lab=applied[9:0]}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l13 lab=sel_b[1:0],therm_b[7:0]}
T {one clkinv_2 on each rail, balanced edges into a 36 fF control line. Straight from the flop, q lags} 960 20 0 0 0.2 0.2 {}
T {q_n by 330 ps at ss_n40C_1v71, which leaves both gates of a unit half on and shorts the ramps} 960 40 0 0 0.2 0.2 {}
