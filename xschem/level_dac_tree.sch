v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=tap[127:0]}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=sel[6:0]}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=sel_b[6:0]}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {level_dac_mux.sym} 100 100 0 0 {name=x0[63:0]}
C {devices/lab_pin.sym} 20 100 0 0 {name=l1 lab=tap[127:0]}
C {devices/lab_pin.sym} 20 120 0 0 {name=l2 lab=sel[0]}
C {devices/lab_pin.sym} 20 140 0 0 {name=l3 lab=sel_b[0]}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=node0[63:0]}
C {devices/lab_pin.sym} 180 120 0 0 {name=l5 lab=vdd}
T {bit 0, 64 muxes} 40 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 260 0 0 {name=cwire0[63:0] m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 240 230 0 0 {name=l6 lab=node0[63:0]}
C {devices/lab_pin.sym} 240 290 0 0 {name=l7 lab=vdd}
T {tree wiring, one tap pitch} 270 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 460 100 0 0 {name=x1[31:0]}
C {devices/lab_pin.sym} 380 100 0 0 {name=l8 lab=node0[63:0]}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9 lab=sel[1]}
C {devices/lab_pin.sym} 380 140 0 0 {name=l10 lab=sel_b[1]}
C {devices/lab_pin.sym} 540 100 0 0 {name=l11 lab=node1[31:0]}
C {devices/lab_pin.sym} 540 120 0 0 {name=l12 lab=vdd}
T {bit 1, 32 muxes} 400 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 260 0 0 {name=cwire1[31:0] m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 230 0 0 {name=l13 lab=node1[31:0]}
C {devices/lab_pin.sym} 600 290 0 0 {name=l14 lab=vdd}
T {tree wiring} 630 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 820 100 0 0 {name=x2[15:0]}
C {devices/lab_pin.sym} 740 100 0 0 {name=l15 lab=node1[31:0]}
C {devices/lab_pin.sym} 740 120 0 0 {name=l16 lab=sel[2]}
C {devices/lab_pin.sym} 740 140 0 0 {name=l17 lab=sel_b[2]}
C {devices/lab_pin.sym} 900 100 0 0 {name=l18 lab=node2[15:0]}
C {devices/lab_pin.sym} 900 120 0 0 {name=l19 lab=vdd}
T {bit 2, 16 muxes} 760 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 260 0 0 {name=cwire2[15:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 230 0 0 {name=l20 lab=node2[15:0]}
C {devices/lab_pin.sym} 960 290 0 0 {name=l21 lab=vdd}
T {tree wiring} 990 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 1180 100 0 0 {name=x3[7:0]}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l22 lab=node2[15:0]}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l23 lab=sel[3]}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l24 lab=sel_b[3]}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l25 lab=node3[7:0]}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l26 lab=vdd}
T {bit 3, 8 muxes} 1120 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 260 0 0 {name=cwire3[7:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l27 lab=node3[7:0]}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l28 lab=vdd}
T {tree wiring} 1350 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 1540 100 0 0 {name=x4[3:0]}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l29 lab=node3[7:0]}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l30 lab=sel[4]}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l31 lab=sel_b[4]}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l32 lab=node4[3:0]}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l33 lab=vdd}
T {bit 4, 4 muxes} 1480 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 260 0 0 {name=cwire4[3:0] m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l34 lab=node4[3:0]}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l35 lab=vdd}
T {tree wiring} 1710 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 1900 100 0 0 {name=x5[1:0]}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l36 lab=node4[3:0]}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l37 lab=sel[5]}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l38 lab=sel_b[5]}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l39 lab=node5[1:0]}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l40 lab=vdd}
T {bit 5, 2 muxes} 1840 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 260 0 0 {name=cwire5[1:0] m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l41 lab=node5[1:0]}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l42 lab=vdd}
T {tree wiring} 2070 200 0 0 0.2 0.2 {}
C {level_dac_mux.sym} 2260 100 0 0 {name=x6}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l43 lab=node5[1:0]}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l44 lab=sel[6]}
C {devices/lab_pin.sym} 2180 140 0 0 {name=l45 lab=sel_b[6]}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l46 lab=out}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l47 lab=vdd}
T {bit 6, 1 muxes} 2200 40 0 0 0.2 0.2 {}
