ctle: small-signal response of the two-stage front end
.include $ROOT/spice/front_end.spice

vvdd vdd 0 {vdd}
vctl off 0 0
iref1 vdd iref 20u

* transmitter, board capacitors and pads
vtxp txp_src 0 dc 0 ac 0.5
vtxn txn_src 0 dc 0 ac 0.5 180
rtxp txp_src txp 50
rtxn txn_src txn 50
cboardp txp padp 100n
cboardn txn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

xfe padp padn outp outn iref vbn_pi off off off vdd 0 front_end

* four slicer inputs and their wire
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let supply = -i(vvdd) * 1000
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply"

* low-frequency gain is read at 1 MHz, far above the board coupling corner
ac dec 50 1e6 1e10
let pads = v(padp) - v(padn)
let mid = v(xfe.midp) - v(xfe.midn)
let out = v(outp) - v(outn)
let stage1 = vdb(mid) - vdb(pads)
let stage2 = vdb(out) - vdb(mid)
let total = vdb(out) - vdb(pads)
meas ac s1_low find stage1 at=1e6
meas ac s1_ghz find stage1 at=1e9
meas ac s2_low find stage2 at=1e6
meas ac s2_ghz find stage2 at=1e9
meas ac total_low find total at=1e6
meas ac total_ghz find total at=1e9
meas ac total_max max total
meas ac total_fmax max_at total
let peak1 = s1_ghz - s1_low
let peak2 = s2_ghz - s2_low
let fmax = total_fmax / 1e9
echo "peak_db_stage1 = $&peak1"
echo "peak_db_stage2 = $&peak2"
echo "dc_gain_db = $&total_low"
echo "gain_db_1ghz = $&total_ghz"
echo "max_gain_db = $&total_max"
echo "max_gain_ghz = $&fmax"
.endc
.end
