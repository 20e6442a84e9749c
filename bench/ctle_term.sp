ctle_term: termination, centre tap and fast charge of the board capacitors
.include $ROOT/spice/front_end.spice

vvdd vdd 0 {vdd}
vctl off 0 0
vfast fast_src 0 0
rfast fast_src fast 1k
iref1 vdd iref 20u

* transmitter idle at 0 V common mode, board capacitors discharged at start
vtxp txp_src 0 0
vtxn txn_src 0 0
rtxp txp_src txp 50
rtxn txn_src txn 50
cboardp txp padp 100n ic=0
cboardn txn padn 100n ic=0
cpadp padp 0 200f
cpadn padn 0 200f

xfe padp padn outp outn iref vbn_pi off off fast vdd 0 front_end
cloadp outp 0 100f
cloadn outn 0 100f

* differential probe current for the termination resistance
iprobe padn padp 0

.control
set num_threads=1
op
let ratio = v(xfe.vcm) / v(vdd)
echo "vcm_v = $&v(xfe.vcm)"
echo "vcm_ratio = $&ratio"

alter iprobe dc = 1m
op
let term = (v(padp) - v(padn)) / 1m
echo "term_ohm = $&term"
alter iprobe dc = 0
alter vfast dc = {vdd}
op
let ratio = v(xfe.vcm) / v(vdd)
set settled = $&v(xfe.vcm)
echo "vcm_fast_ratio = $&ratio"

* the board capacitors start empty and charge through the fast divider
tran 0.2u 200u uic
let target = $settled * (1 - exp(-1))
meas tran cap_cm_tau when v(padp)=target
let tau = cap_cm_tau * 1e6
meas tran pad_at_125 find v(padp) at=125u
let residue = ($settled - pad_at_125) * 1000
echo "fast_tau_us = $&tau"
echo "pad_cm_error_125us_mv = $&residue"
.endc
.end
