.subckt clock_path cki ckq ckib ckqb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ pi_therm_b[7] pi_therm_b[6] pi_therm_b[5] pi_therm_b[4] pi_therm_b[3] pi_therm_b[2] pi_therm_b[1] pi_therm_b[0]
+ ck_en0 ck_en180 vbn_pi ck0 ck180 ck0d ck180d vddclk vss

* slice b sees the inverted clocks on the same controls, so ck180 trails ck0 by half a period
xslice_a cki ckib ckq ckqb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ pi_therm_b[7] pi_therm_b[6] pi_therm_b[5] pi_therm_b[4] pi_therm_b[3] pi_therm_b[2] pi_therm_b[1] pi_therm_b[0]
+ vbn_pi mix_a vddpi vss pi_slice
xslice_b ckib cki ckqb ckq pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ pi_therm_b[7] pi_therm_b[6] pi_therm_b[5] pi_therm_b[4] pi_therm_b[3] pi_therm_b[2] pi_therm_b[1] pi_therm_b[0]
+ vbn_pi mix_b vddpi vss pi_slice

* each chain holds the first stage of the other low until its own edge, so both edges of a
* slicer clock follow interpolated edges
xchain_a mix_a mid_b ck_en0 ck0 ck0d mid_a vddclk vss clk_chain
xchain_b mix_b mid_a ck_en180 ck180 ck180d mid_b vddclk vss clk_chain

xcouple mix_a mix_b vddclk vddpi vss clk_couple
.ends
