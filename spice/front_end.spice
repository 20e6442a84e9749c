.subckt front_end inp inn outp outn iref vbn_pi pd cal vcm_fast vdd vss
xterm inp inn vcm vcm_fast vdd vss rx_term
xbias iref vbn_ctle vbn_pi vdd vss rx_bias

* stage 2 keeps its calibration pair off
xstage1 inp inn midp midn vcm vbn_ctle pd cal vdd vss ctle_stage
xstage2 midp midn outp outn vss vbn_ctle pd vss vdd vss ctle_stage
.ends front_end
