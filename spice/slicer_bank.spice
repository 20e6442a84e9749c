.subckt slicer_bank inp inn ck0 ck180
+ level_e[6] level_e[5] level_e[4] level_e[3] level_e[2] level_e[1] level_e[0]
+ level_o[6] level_o[5] level_o[4] level_o[3] level_o[2] level_o[1] level_o[0]
+ trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0] trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0]
+ trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0] trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0]
+ de do ee eo vdd vss

* data slicers, zero threshold
xde ck0 inp inn lvl_ref lvl_ref trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0] de de_b vdd vss slicer
xdo ck180 inp inn lvl_ref lvl_ref trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0] do do_b vdd vss slicer

* error slicers, thresholds at their own taps
xee ck0 inp inn lvl_e lvl_ref trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0] ee ee_b vdd vss slicer
xeo ck180 inp inn lvl_o lvl_ref trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0] eo eo_b vdd vss slicer

xdac level_e[6] level_e[5] level_e[4] level_e[3] level_e[2] level_e[1] level_e[0]
+ level_o[6] level_o[5] level_o[4] level_o[3] level_o[2] level_o[1] level_o[0]
+ lvl_e lvl_o lvl_ref vdd vss level_dac
.ends slicer_bank
