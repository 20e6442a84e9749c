.subckt front_end inp inn outp outn iref vbn_pi pd cal vcm_fast vdd vss
xterm inp inn vcm vcm_fast vdd vss rx_term
xbias iref vbn_ctle vbn_pi vdd vss rx_bias

* stage 2 keeps its calibration pair off
xstage1 inp inn midp midn vcm vbn_ctle pd cal vdd vss ctle_stage
xstage2 midp midn outp outn vss vbn_ctle pd vss vdd vss ctle_stage

* under klu, gmin stepping can end on a false operating point, so the solver starts near the bias
.nodeset v(vcm)=1.2 v(vbn_ctle)=0.8 v(xbias.vbp)=0.6 v(xbias.rep)=0.51 v(midp)=1.45 v(midn)=1.45 v(outp)=1.45 v(outn)=1.45
.ends front_end
