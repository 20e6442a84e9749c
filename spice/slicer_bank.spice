.subckt slicer_bank inp inn ck0 ck180 level[5] level[4] level[3] level[2] level[1] level[0]
+ trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0] trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0]
+ trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0] trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0]
+ de do ee eo vdd vss

* data slicers, zero threshold
xde ck0 inp inn lvl_ref lvl_ref trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0] de de_b vdd vss slicer
xdo ck180 inp inn lvl_ref lvl_ref trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0] do do_b vdd vss slicer

* error slicers, threshold +level
xee ck0 inp inn lvl lvl_ref trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0] ee ee_b vdd vss slicer
xeo ck180 inp inn lvl lvl_ref trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0] eo eo_b vdd vss slicer

xdac level[5] level[4] level[3] level[2] level[1] level[0] lvl lvl_ref vdd vss level_dac
.ends slicer_bank
