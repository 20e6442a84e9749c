ctle_cal: calibration pair against data held at the pads
.include $ROOT/spice/front_end.spice

vvdd vdd 0 {vdd}
vctl off 0 0
vcal on 0 {vdd}
iref1 vdd iref 20u
iref2 vdd iref_cal 20u

* the same long-run level at both instances, 0.5 V at the pads
vtxp txp 0 dc {0.667 * vdd + 0.5} ac 0.5
vtxn txn 0 dc {0.667 * vdd - 0.5} ac 0.5 180
rtxp txp padp 50
rtxn txn padn 50
cpadp padp 0 200f
cpadn padn 0 200f
rcalp txp cpadp 50
rcaln txn cpadn 50
ccalp cpadp 0 200f
ccaln cpadn 0 200f

xrun padp padn outp outn iref vbn_pi off off off vdd 0 front_end
xcal cpadp cpadn coutp coutn iref_cal vbn_pi_cal off on off vdd 0 front_end
cloadp outp 0 100f
cloadn outn 0 100f
ccloadp coutp 0 100f
ccloadn coutn 0 100f

.control
set num_threads=1
op
let pads = v(padp) - v(padn)
let run = v(outp) - v(outn)
let held = v(coutp) - v(coutn)
let held_mv = held * 1000
let leak = 100 * abs(held / run)
let shift = 1000 * ((v(coutp) + v(coutn)) - (v(outp) + v(outn))) / 2
echo "cal_pads_v = $&pads"
echo "cal_out_mv = $&held_mv"
echo "cal_leak_pct = $&leak"
echo "cal_cm_shift_mv = $&shift"

ac dec 20 1e6 1e10
let isolation = vdb(outp, outn) - vdb(coutp, coutn)
meas ac isolation_ghz find isolation at=1e9
echo "cal_isolation_db_1ghz = $&isolation_ghz"
.endc
.end
