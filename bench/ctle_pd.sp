ctle_pd: restart of the front end from power-down
.include $ROOT/spice/front_end.spice

vvdd vdd 0 {vdd}
vctl off 0 0
iref1 vdd iref 20u

* static differential at the pads, common mode at the centre tap
vtxp txp 0 {0.667 * vdd + 0.25}
vtxn txn 0 {0.667 * vdd - 0.25}
rtxp txp padp 50
rtxn txn padn 50
cpadp padp 0 200f
cpadn padn 0 200f

* power-down released at 2 ns by a logic driver
vpd pd_src 0 pulse({vdd} 0 2n 100p 100p 1u 2u)
rpd pd_src pd 500

xfe padp padn outp outn iref vbn_pi pd off off vdd 0 front_end
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
tran 5p 20n
let out = v(outp) - v(outn)
meas tran supply_pd avg i(vvdd) from=1n to=2n
meas tran out_final avg out from=18n to=20n
meas tran pd_fall when v(pd)=0.9 fall=1
let band = 0.02 * abs(out_final)
let error = abs(out - out_final) - band
meas tran settled when error=0 fall=last
let settle = (settled - pd_fall) * 1e9
let ipd = -supply_pd * 1000
let out_mv = out_final * 1000
echo "pd_supply_ma = $&ipd"
echo "pd_out_mv = $&out_mv"
echo "pd_settle_ns = $&settle"
.endc
.end
