v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1600 -1400 0 0 {name=p1 lab=de}
C {devices/ipin.sym} -1600 -1360 0 0 {name=p2 lab=do}
C {devices/ipin.sym} -1600 -1320 0 0 {name=p3 lab=ee}
C {devices/ipin.sym} -1600 -1280 0 0 {name=p4 lab=eo}
C {devices/ipin.sym} -1600 -1240 0 0 {name=p5 lab=ck0d}
C {devices/ipin.sym} -1600 -1200 0 0 {name=p6 lab=ck180d}
C {devices/ipin.sym} -1600 -1160 0 0 {name=p7 lab=rst_n}
C {devices/ipin.sym} -1600 -1120 0 0 {name=p8 lab=ck_en}
C {devices/opin.sym} -1600 -1080 0 0 {name=p9 lab=ck_en_rt}
C {devices/opin.sym} -1600 -1040 0 0 {name=p10 lab=data[7]}
C {devices/opin.sym} -1600 -1000 0 0 {name=p11 lab=data[6]}
C {devices/opin.sym} -1600 -960 0 0 {name=p12 lab=data[5]}
C {devices/opin.sym} -1600 -920 0 0 {name=p13 lab=data[4]}
C {devices/opin.sym} -1600 -880 0 0 {name=p14 lab=data[3]}
C {devices/opin.sym} -1600 -840 0 0 {name=p15 lab=data[2]}
C {devices/opin.sym} -1600 -800 0 0 {name=p16 lab=data[1]}
C {devices/opin.sym} -1600 -760 0 0 {name=p17 lab=data[0]}
C {devices/opin.sym} -1600 -720 0 0 {name=p18 lab=err[7]}
C {devices/opin.sym} -1600 -680 0 0 {name=p19 lab=err[6]}
C {devices/opin.sym} -1600 -640 0 0 {name=p20 lab=err[5]}
C {devices/opin.sym} -1600 -600 0 0 {name=p21 lab=err[4]}
C {devices/opin.sym} -1600 -560 0 0 {name=p22 lab=err[3]}
C {devices/opin.sym} -1600 -520 0 0 {name=p23 lab=err[2]}
C {devices/opin.sym} -1600 -480 0 0 {name=p24 lab=err[1]}
C {devices/opin.sym} -1600 -440 0 0 {name=p25 lab=err[0]}
C {devices/opin.sym} -1600 -400 0 0 {name=p26 lab=clk250}
C {devices/opin.sym} -1600 -360 0 0 {name=p27 lab=clk125}
C {devices/iopin.sym} -1600 -320 0 0 {name=p28 lab=vdd}
C {devices/iopin.sym} -1600 -280 0 0 {name=p29 lab=vss}
C {sky130_stdcells/clkbuf_8.sym} -1200 -1400 0 0 {name=xck0_buffer VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1240 -1400 0 0 {name=l1 lab=ck0d}
C {devices/lab_pin.sym} -1160 -1400 0 1 {name=l2 lab=ck0b}
T {35 flop clocks behind the retiming flops} -1260 -1370 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 -1400 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1000 -1430 0 0 {name=l3 lab=ck0d}
C {devices/lab_pin.sym} -1000 -1370 0 0 {name=l4 lab=vss}
T {clock route from the clock path} -980 -1410 0 0 0.2 0.2 {}
C {devices/capa.sym} -900 -1400 0 0 {name=cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -900 -1430 0 0 {name=l5 lab=ck180d}
C {devices/lab_pin.sym} -900 -1370 0 0 {name=l6 lab=vss}
T {clock route from the clock path} -880 -1410 0 0 0.2 0.2 {}
C {devices/capa.sym} -800 -1400 0 0 {name=cwire3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -800 -1430 0 0 {name=l7 lab=ck0b}
C {devices/lab_pin.sym} -800 -1370 0 0 {name=l8 lab=vss}
T {clock tree over 35 flops} -780 -1410 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -1200 -1200 0 0 {name=xde1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -1210 0 0 {name=l9 lab=ck0d}
C {devices/lab_pin.sym} -1290 -1190 0 0 {name=l10 lab=de}
C {devices/lab_pin.sym} -1110 -1210 0 1 {name=l11 lab=de1}
T {retime on own clock, least load} -1260 -1170 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -840 -1200 0 0 {name=xde2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -930 -1210 0 0 {name=l12 lab=ck0b}
C {devices/lab_pin.sym} -930 -1190 0 0 {name=l13 lab=de1}
C {devices/lab_pin.sym} -750 -1210 0 1 {name=l14 lab=de2}
T {shift, least flop} -900 -1170 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -480 -1200 0 0 {name=xde3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -570 -1210 0 0 {name=l15 lab=ck0b}
C {devices/lab_pin.sym} -570 -1190 0 0 {name=l16 lab=de2}
C {devices/lab_pin.sym} -390 -1210 0 1 {name=l17 lab=de3}
T {shift, least flop} -540 -1170 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -120 -1200 0 0 {name=xde4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -210 -1210 0 0 {name=l18 lab=ck0b}
C {devices/lab_pin.sym} -210 -1190 0 0 {name=l19 lab=de3}
C {devices/lab_pin.sym} -30 -1210 0 1 {name=l20 lab=de4}
T {shift, least flop} -180 -1170 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -1200 -1080 0 0 {name=xdo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -1090 0 0 {name=l21 lab=ck180d}
C {devices/lab_pin.sym} -1290 -1070 0 0 {name=l22 lab=do}
C {devices/lab_pin.sym} -1110 -1090 0 1 {name=l23 lab=do1}
T {retime on own clock, least load} -1260 -1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -840 -1080 0 0 {name=xdo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -930 -1090 0 0 {name=l24 lab=ck0b}
C {devices/lab_pin.sym} -930 -1070 0 0 {name=l25 lab=do1}
C {devices/lab_pin.sym} -750 -1090 0 1 {name=l26 lab=do2}
T {shift, least flop} -900 -1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -480 -1080 0 0 {name=xdo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -570 -1090 0 0 {name=l27 lab=ck0b}
C {devices/lab_pin.sym} -570 -1070 0 0 {name=l28 lab=do2}
C {devices/lab_pin.sym} -390 -1090 0 1 {name=l29 lab=do3}
T {shift, least flop} -540 -1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -120 -1080 0 0 {name=xdo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -210 -1090 0 0 {name=l30 lab=ck0b}
C {devices/lab_pin.sym} -210 -1070 0 0 {name=l31 lab=do3}
C {devices/lab_pin.sym} -30 -1090 0 1 {name=l32 lab=do4}
T {shift, least flop} -180 -1050 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -1200 -960 0 0 {name=xee1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -970 0 0 {name=l33 lab=ck0d}
C {devices/lab_pin.sym} -1290 -950 0 0 {name=l34 lab=ee}
C {devices/lab_pin.sym} -1110 -970 0 1 {name=l35 lab=ee1}
T {retime on own clock, least load} -1260 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -840 -960 0 0 {name=xee2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -930 -970 0 0 {name=l36 lab=ck0b}
C {devices/lab_pin.sym} -930 -950 0 0 {name=l37 lab=ee1}
C {devices/lab_pin.sym} -750 -970 0 1 {name=l38 lab=ee2}
T {shift, least flop} -900 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -480 -960 0 0 {name=xee3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -570 -970 0 0 {name=l39 lab=ck0b}
C {devices/lab_pin.sym} -570 -950 0 0 {name=l40 lab=ee2}
C {devices/lab_pin.sym} -390 -970 0 1 {name=l41 lab=ee3}
T {shift, least flop} -540 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -120 -960 0 0 {name=xee4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -210 -970 0 0 {name=l42 lab=ck0b}
C {devices/lab_pin.sym} -210 -950 0 0 {name=l43 lab=ee3}
C {devices/lab_pin.sym} -30 -970 0 1 {name=l44 lab=ee4}
T {shift, least flop} -180 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -1200 -840 0 0 {name=xeo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -850 0 0 {name=l45 lab=ck180d}
C {devices/lab_pin.sym} -1290 -830 0 0 {name=l46 lab=eo}
C {devices/lab_pin.sym} -1110 -850 0 1 {name=l47 lab=eo1}
T {retime on own clock, least load} -1260 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -840 -840 0 0 {name=xeo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -930 -850 0 0 {name=l48 lab=ck0b}
C {devices/lab_pin.sym} -930 -830 0 0 {name=l49 lab=eo1}
C {devices/lab_pin.sym} -750 -850 0 1 {name=l50 lab=eo2}
T {shift, least flop} -900 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -480 -840 0 0 {name=xeo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -570 -850 0 0 {name=l51 lab=ck0b}
C {devices/lab_pin.sym} -570 -830 0 0 {name=l52 lab=eo2}
C {devices/lab_pin.sym} -390 -850 0 1 {name=l53 lab=eo3}
T {shift, least flop} -540 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -120 -840 0 0 {name=xeo4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -210 -850 0 0 {name=l54 lab=ck0b}
C {devices/lab_pin.sym} -210 -830 0 0 {name=l55 lab=eo3}
C {devices/lab_pin.sym} -30 -850 0 1 {name=l56 lab=eo4}
T {shift, least flop} -180 -810 0 0 0.2 0.2 {}
T {Only the odd retiming flops run on ck180d. The parallel register and the odd shift read them half a cycle later on ck0b.} -1200 -740 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -1400 0 0 {name=xdata0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -1420 0 0 {name=l57 lab=ck0b}
C {devices/lab_pin.sym} 210 -1400 0 0 {name=l58 lab=de4}
C {devices/lab_pin.sym} 210 -1380 0 0 {name=l59 lab=load}
C {devices/lab_pin.sym} 390 -1420 0 1 {name=l60 lab=data[0]}
T {least flop, output to logic} 240 -1370 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -1290 0 0 {name=xdata1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -1310 0 0 {name=l61 lab=ck0b}
C {devices/lab_pin.sym} 210 -1290 0 0 {name=l62 lab=do4}
C {devices/lab_pin.sym} 210 -1270 0 0 {name=l63 lab=load}
C {devices/lab_pin.sym} 390 -1310 0 1 {name=l64 lab=data[1]}
T {least flop, output to logic} 240 -1260 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -1180 0 0 {name=xdata2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -1200 0 0 {name=l65 lab=ck0b}
C {devices/lab_pin.sym} 210 -1180 0 0 {name=l66 lab=de3}
C {devices/lab_pin.sym} 210 -1160 0 0 {name=l67 lab=load}
C {devices/lab_pin.sym} 390 -1200 0 1 {name=l68 lab=data[2]}
T {least flop, output to logic} 240 -1150 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -1070 0 0 {name=xdata3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -1090 0 0 {name=l69 lab=ck0b}
C {devices/lab_pin.sym} 210 -1070 0 0 {name=l70 lab=do3}
C {devices/lab_pin.sym} 210 -1050 0 0 {name=l71 lab=load}
C {devices/lab_pin.sym} 390 -1090 0 1 {name=l72 lab=data[3]}
T {least flop, output to logic} 240 -1040 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -960 0 0 {name=xdata4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -980 0 0 {name=l73 lab=ck0b}
C {devices/lab_pin.sym} 210 -960 0 0 {name=l74 lab=de2}
C {devices/lab_pin.sym} 210 -940 0 0 {name=l75 lab=load}
C {devices/lab_pin.sym} 390 -980 0 1 {name=l76 lab=data[4]}
T {least flop, output to logic} 240 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -850 0 0 {name=xdata5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -870 0 0 {name=l77 lab=ck0b}
C {devices/lab_pin.sym} 210 -850 0 0 {name=l78 lab=do2}
C {devices/lab_pin.sym} 210 -830 0 0 {name=l79 lab=load}
C {devices/lab_pin.sym} 390 -870 0 1 {name=l80 lab=data[5]}
T {least flop, output to logic} 240 -820 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -740 0 0 {name=xdata6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -760 0 0 {name=l81 lab=ck0b}
C {devices/lab_pin.sym} 210 -740 0 0 {name=l82 lab=de1}
C {devices/lab_pin.sym} 210 -720 0 0 {name=l83 lab=load}
C {devices/lab_pin.sym} 390 -760 0 1 {name=l84 lab=data[6]}
T {least flop, output to logic} 240 -710 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 300 -630 0 0 {name=xdata7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -650 0 0 {name=l85 lab=ck0b}
C {devices/lab_pin.sym} 210 -630 0 0 {name=l86 lab=do1}
C {devices/lab_pin.sym} 210 -610 0 0 {name=l87 lab=load}
C {devices/lab_pin.sym} 390 -650 0 1 {name=l88 lab=data[7]}
T {least flop, output to logic} 240 -600 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -1400 0 0 {name=xerr0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -1420 0 0 {name=l89 lab=ck0b}
C {devices/lab_pin.sym} 660 -1400 0 0 {name=l90 lab=ee4}
C {devices/lab_pin.sym} 660 -1380 0 0 {name=l91 lab=load}
C {devices/lab_pin.sym} 840 -1420 0 1 {name=l92 lab=err[0]}
T {least flop, output to logic} 690 -1370 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -1290 0 0 {name=xerr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -1310 0 0 {name=l93 lab=ck0b}
C {devices/lab_pin.sym} 660 -1290 0 0 {name=l94 lab=eo4}
C {devices/lab_pin.sym} 660 -1270 0 0 {name=l95 lab=load}
C {devices/lab_pin.sym} 840 -1310 0 1 {name=l96 lab=err[1]}
T {least flop, output to logic} 690 -1260 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -1180 0 0 {name=xerr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -1200 0 0 {name=l97 lab=ck0b}
C {devices/lab_pin.sym} 660 -1180 0 0 {name=l98 lab=ee3}
C {devices/lab_pin.sym} 660 -1160 0 0 {name=l99 lab=load}
C {devices/lab_pin.sym} 840 -1200 0 1 {name=l100 lab=err[2]}
T {least flop, output to logic} 690 -1150 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -1070 0 0 {name=xerr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -1090 0 0 {name=l101 lab=ck0b}
C {devices/lab_pin.sym} 660 -1070 0 0 {name=l102 lab=eo3}
C {devices/lab_pin.sym} 660 -1050 0 0 {name=l103 lab=load}
C {devices/lab_pin.sym} 840 -1090 0 1 {name=l104 lab=err[3]}
T {least flop, output to logic} 690 -1040 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -960 0 0 {name=xerr4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -980 0 0 {name=l105 lab=ck0b}
C {devices/lab_pin.sym} 660 -960 0 0 {name=l106 lab=ee2}
C {devices/lab_pin.sym} 660 -940 0 0 {name=l107 lab=load}
C {devices/lab_pin.sym} 840 -980 0 1 {name=l108 lab=err[4]}
T {least flop, output to logic} 690 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -850 0 0 {name=xerr5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -870 0 0 {name=l109 lab=ck0b}
C {devices/lab_pin.sym} 660 -850 0 0 {name=l110 lab=eo2}
C {devices/lab_pin.sym} 660 -830 0 0 {name=l111 lab=load}
C {devices/lab_pin.sym} 840 -870 0 1 {name=l112 lab=err[5]}
T {least flop, output to logic} 690 -820 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -740 0 0 {name=xerr6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -760 0 0 {name=l113 lab=ck0b}
C {devices/lab_pin.sym} 660 -740 0 0 {name=l114 lab=ee1}
C {devices/lab_pin.sym} 660 -720 0 0 {name=l115 lab=load}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l116 lab=err[6]}
T {least flop, output to logic} 690 -710 0 0 0.2 0.2 {}
C {sky130_stdcells/edfxtp_1.sym} 750 -630 0 0 {name=xerr7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -650 0 0 {name=l117 lab=ck0b}
C {devices/lab_pin.sym} 660 -630 0 0 {name=l118 lab=eo1}
C {devices/lab_pin.sym} 660 -610 0 0 {name=l119 lab=load}
C {devices/lab_pin.sym} 840 -650 0 1 {name=l120 lab=err[7]}
T {least flop, output to logic} 690 -600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -1400 0 0 {name=cwire4 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -1430 0 0 {name=l121 lab=load}
C {devices/lab_pin.sym} 1200 -1370 0 0 {name=l122 lab=vss}
T {enable route over 16 flops} 1220 -1410 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -1200 -600 0 0 {name=xdivider_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -620 0 0 {name=l123 lab=ck0b}
C {devices/lab_pin.sym} -1290 -600 0 0 {name=l124 lab=count_bn}
C {devices/lab_pin.sym} -1290 -580 0 0 {name=l125 lab=run}
C {devices/lab_pin.sym} -1110 -620 0 1 {name=l126 lab=count_a}
T {Johnson counter, least flop} -1260 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} -900 -600 0 0 {name=xdivider_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -990 -620 0 0 {name=l127 lab=ck0b}
C {devices/lab_pin.sym} -990 -600 0 0 {name=l128 lab=count_a}
C {devices/lab_pin.sym} -990 -580 0 0 {name=l129 lab=run}
C {devices/lab_pin.sym} -810 -620 0 1 {name=l130 lab=count_b}
C {devices/lab_pin.sym} -810 -600 0 1 {name=l131 lab=count_bn}
T {Johnson counter, both phases} -960 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} -1200 -450 0 0 {name=xword_toggle VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1260 -470 0 0 {name=l132 lab=count_b}
C {devices/lab_pin.sym} -1260 -430 0 0 {name=l133 lab=count_a}
C {devices/lab_pin.sym} -1140 -450 0 1 {name=l134 lab=word_toggle}
T {high before each clk250 rise} -1260 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} -950 -450 0 0 {name=xword_next VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1010 -470 0 0 {name=l135 lab=word}
C {devices/lab_pin.sym} -1010 -430 0 0 {name=l136 lab=word_toggle}
C {devices/lab_pin.sym} -890 -450 0 1 {name=l137 lab=word_next}
T {least gate} -1010 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -700 -450 0 0 {name=xword VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -790 -470 0 0 {name=l138 lab=ck0b}
C {devices/lab_pin.sym} -790 -450 0 0 {name=l139 lab=word_next}
C {devices/lab_pin.sym} -790 -430 0 0 {name=l140 lab=run}
C {devices/lab_pin.sym} -610 -470 0 1 {name=l141 lab=word}
T {on ck0b to align with clk250} -760 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} -500 -600 0 0 {name=xclk250_buffer VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 -600 0 0 {name=l142 lab=count_b}
C {devices/lab_pin.sym} -460 -600 0 1 {name=l143 lab=clk250}
T {route to logic, equal to clk125} -560 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} -500 -450 0 0 {name=xclk125_buffer VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 -450 0 0 {name=l144 lab=word}
C {devices/lab_pin.sym} -460 -450 0 1 {name=l145 lab=clk125}
T {route to logic, equal to clk250} -560 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} -350 -600 0 0 {name=cwire5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -350 -630 0 0 {name=l146 lab=clk250}
C {devices/lab_pin.sym} -350 -570 0 0 {name=l147 lab=vss}
T {route to logic} -330 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} -250 -600 0 0 {name=cwire6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -250 -630 0 0 {name=l148 lab=clk125}
C {devices/lab_pin.sym} -250 -570 0 0 {name=l149 lab=vss}
T {route to logic} -230 -610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} -1200 -300 0 0 {name=xload_decode VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1260 -320 0 0 {name=l150 lab=count_a}
C {devices/lab_pin.sym} -1260 -280 0 0 {name=l151 lab=count_b}
C {devices/lab_pin.sym} -1140 -300 0 1 {name=l152 lab=load_next}
T {state one cycle before the load} -1260 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_4.sym} -950 -300 0 0 {name=xload VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1040 -310 0 0 {name=l153 lab=ck0b}
C {devices/lab_pin.sym} -1040 -290 0 0 {name=l154 lab=load_next}
C {devices/lab_pin.sym} -860 -310 0 1 {name=l155 lab=load}
T {drives 16 enable pins} -1010 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -1200 -150 0 0 {name=xreset1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -170 0 0 {name=l156 lab=ck0b}
C {devices/lab_pin.sym} -1290 -150 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} -1290 -130 0 0 {name=l158 lab=rst_n}
C {devices/lab_pin.sym} -1110 -170 0 1 {name=l159 lab=reset_settle}
T {may go metastable on release} -1260 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -900 -150 0 0 {name=xreset2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -990 -170 0 0 {name=l160 lab=ck0b}
C {devices/lab_pin.sym} -990 -150 0 0 {name=l161 lab=reset_settle}
C {devices/lab_pin.sym} -990 -130 0 0 {name=l162 lab=rst_n}
C {devices/lab_pin.sym} -810 -170 0 1 {name=l163 lab=run}
T {second flop, fans out to 3} -960 -120 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} -1200 0 0 0 {name=xenable1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1290 -10 0 0 {name=l164 lab=ck0b}
C {devices/lab_pin.sym} -1290 10 0 0 {name=l165 lab=ck_en}
C {devices/lab_pin.sym} -1110 -10 0 1 {name=l166 lab=enable_settle}
T {ck_en comes from the clk125 domain} -1260 30 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_2.sym} -900 0 0 0 {name=xenable2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -990 -10 0 0 {name=l167 lab=ck0d}
C {devices/lab_pin.sym} -990 10 0 0 {name=l168 lab=enable_settle}
C {devices/lab_pin.sym} -810 -10 0 1 {name=l169 lab=ck_en_rt}
T {unbuffered clock, drives two gates} -960 30 0 0 0.2 0.2 {}
C {devices/capa.sym} -650 0 0 0 {name=cwire7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -650 -30 0 0 {name=l170 lab=ck_en_rt}
C {devices/lab_pin.sym} -650 30 0 0 {name=l171 lab=vss}
T {route to the clock path} -630 -10 0 0 0.2 0.2 {}
T {The falling edge of ck_en_rt must land while ck0 is high, so this flop runs on the unbuffered ck0d.} -1200 60 0 0 0.2 0.2 {}
