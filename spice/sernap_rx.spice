.subckt sernap_rx inp inn cki ckq ckib ckqb iref vdd vddclk vss
+ pi_sel[1] pi_sel[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ level_e[6] level_e[5] level_e[4] level_e[3] level_e[2] level_e[1] level_e[0]
+ level_o[6] level_o[5] level_o[4] level_o[3] level_o[2] level_o[1] level_o[0]
+ trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0]
+ trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0]
+ trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0]
+ trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0]
+ pd cal ck_en vcm_fast rst_n
+ data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
+ err[7] err[6] err[5] err[4] err[3] err[2] err[1] err[0]
+ clk250 clk125

xfront inp inn sp sn iref vbn_pi pd cal vcm_fast vdd vss front_end

xslicers sp sn ck0 ck180
+ level_e[6] level_e[5] level_e[4] level_e[3] level_e[2] level_e[1] level_e[0]
+ level_o[6] level_o[5] level_o[4] level_o[3] level_o[2] level_o[1] level_o[0]
+ trim_de[5] trim_de[4] trim_de[3] trim_de[2] trim_de[1] trim_de[0] trim_do[5] trim_do[4] trim_do[3] trim_do[2] trim_do[1] trim_do[0]
+ trim_ee[5] trim_ee[4] trim_ee[3] trim_ee[2] trim_ee[1] trim_ee[0] trim_eo[5] trim_eo[4] trim_eo[3] trim_eo[2] trim_eo[1] trim_eo[0]
+ de do ee eo vdd vss slicer_bank

* the logic's code moves at any instant of the clock period, so it is retimed on ck0d to move the
* interpolator at one instant (doc/clock_path.rst, Code steps)
xretime ck0d pi_sel[1] pi_sel[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ sel[1] sel[0] sel_b[1] sel_b[0]
+ therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0]
+ therm_b[7] therm_b[6] therm_b[5] therm_b[4] therm_b[3] therm_b[2] therm_b[1] therm_b[0]
+ vdd vss pi_retime

xclock cki ckq ckib ckqb sel[1] sel[0] sel_b[1] sel_b[0]
+ therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0]
+ therm_b[7] therm_b[6] therm_b[5] therm_b[4] therm_b[3] therm_b[2] therm_b[1] therm_b[0]
+ ck_en0 ck_en180 vbn_pi ck0 ck180 ck0d ck180d vddclk vss clock_path

* route from the clock path to its loads (spice/clock_route.spice)
xroute ck0 ck180 ck0d ck180d vss clock_route

xdeser de do ee eo ck0d ck180d rst_n ck_en ck_en0 ck_en180
+ data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
+ err[7] err[6] err[5] err[4] err[3] err[2] err[1] err[0]
+ clk250 clk125 vdd vss deser
.ends sernap_rx
