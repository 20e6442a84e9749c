v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=level_e[6:0]}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=level_o[6:0]}
C {devices/opin.sym} -200 180 0 0 {name=p3 lab=lvl_e}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=lvl_o}
C {devices/opin.sym} -200 260 0 0 {name=p5 lab=lvl_ref}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 340 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 100 100 0 0 {name=RS[127:0] W=4 L=1 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/11'"}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 lab=vdd,tap[127:1]}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 lab=tap[127:1],lvl_ref}
T {string, one unit a level step, tap 127 one unit below vdd} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 460 100 0 0 {name=RB[333:0] W=4 L=1 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r="'2*sw_rcp1/11'"}
C {devices/lab_pin.sym} 460 70 0 0 {name=l3 lab=lvl_ref,bottom[333:1]}
C {devices/lab_pin.sym} 460 130 0 0 {name=l4 lab=bottom[333:1],vss}
T {334 string units, so the step is an exact fraction of vdd at every corner} 490 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 100 400 0 0 {name=xinv_e[6:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 400 0 0 {name=l5 lab=level_e[6:0]}
C {devices/lab_pin.sym} 140 400 0 0 {name=l6 lab=select_e_b[6:0]}
C {sky130_stdcells/inv_2.sym} 400 400 0 0 {name=xbuf_e[6:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 400 0 0 {name=l7 lab=select_e_b[6:0]}
C {devices/lab_pin.sym} 440 400 0 0 {name=l8 lab=select_e[6:0]}
T {both select polarities from equal inverters, so their gate charge into the string cancels} 60 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 820 400 0 0 {name=xinv_o[6:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 400 0 0 {name=l9 lab=level_o[6:0]}
C {devices/lab_pin.sym} 860 400 0 0 {name=l10 lab=select_o_b[6:0]}
C {sky130_stdcells/inv_2.sym} 1120 400 0 0 {name=xbuf_o[6:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1080 400 0 0 {name=l11 lab=select_o_b[6:0]}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l12 lab=select_o[6:0]}
C {level_dac_tree.sym} 100 700 0 0 {name=xtree_e}
C {devices/lab_pin.sym} 20 700 0 0 {name=l13 lab=tap[127:1],lvl_ref}
C {devices/lab_pin.sym} 20 720 0 0 {name=l14 lab=select_e[6:0]}
C {devices/lab_pin.sym} 20 740 0 0 {name=l15 lab=select_e_b[6:0]}
C {devices/lab_pin.sym} 180 700 0 0 {name=l16 lab=lvl_e}
C {devices/lab_pin.sym} 180 720 0 0 {name=l17 lab=vdd}
T {even error slicer tap} 40 640 0 0 0.2 0.2 {}
C {level_dac_tree.sym} 460 700 0 0 {name=xtree_o}
C {devices/lab_pin.sym} 380 700 0 0 {name=l18 lab=tap[127:1],lvl_ref}
C {devices/lab_pin.sym} 380 720 0 0 {name=l19 lab=select_o[6:0]}
C {devices/lab_pin.sym} 380 740 0 0 {name=l20 lab=select_o_b[6:0]}
C {devices/lab_pin.sym} 540 700 0 0 {name=l21 lab=lvl_o}
C {devices/lab_pin.sym} 540 720 0 0 {name=l22 lab=vdd}
T {odd error slicer tap} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=CE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 0 {name=l23 lab=lvl_e}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l24 lab=vss}
T {holds lvl_e against slicer kickback, small charge into the string on a code change} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l25 lab=lvl_o}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l26 lab=vss}
T {same as lvl_e} 430 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 0 {name=l27 lab=lvl_ref}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l28 lab=vss}
T {ten aux gates, no tree in series} 730 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1300 0 0 {name=cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l29 lab=lvl_e}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l30 lab=vss}
T {route to the even error slicer} 130 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1300 0 0 {name=cwire2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l31 lab=lvl_o}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l32 lab=vss}
T {route to the odd error slicer} 430 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1300 0 0 {name=cwire3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l33 lab=lvl_ref}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l34 lab=vss}
T {route to all four slicers} 730 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1300 0 0 {name=cwire4[127:0] m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l35 lab=tap[127:1],lvl_ref}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l36 lab=vss}
T {tap to both trees} 1030 1240 0 0 0.2 0.2 {}
