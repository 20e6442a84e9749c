ctle_linear: stage 1 held at 0.5 V differential after a long run
.include $ROOT/spice/front_end.spice

vvdd vdd 0 {vdd}
vctl off 0 0
iref1 vdd iref 20u

* open-circuit differential vd behind 2 x 50 ohm, common mode at the centre tap
vcm txcm 0 {0.667 * vdd}
vd diff 0 0
etxp txp txcm diff 0 0.5
etxn txn txcm diff 0 -0.5
rtxp txp padp 50
rtxn txn padn 50

xfe padp padn outp outn iref vbn_pi off off off vdd 0 front_end
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
dc vd -1.2 1.2 0.01
let pads = v(padp) - v(padn)
let mid = v(xfe.midp) - v(xfe.midn)
let ratio = mid / pads
meas dc drive_pos when pads=0.5 cross=1
meas dc drive_neg when pads=-0.5 cross=1
meas dc small find ratio at=0.01
meas dc large_pos find ratio at=$&drive_pos
meas dc large_neg find ratio at=$&drive_neg
meas dc source_low_pos find v(xfe.xstage1.srcn) at=$&drive_pos
meas dc source_low_neg find v(xfe.xstage1.srcp) at=$&drive_neg
let worst = large_pos
if large_neg < large_pos
  let worst = large_neg
end
let headroom = source_low_pos
if source_low_neg < source_low_pos
  let headroom = source_low_neg
end
let compression = 100 * (1 - worst / small)
echo "stage1_compression_pct = $&compression"
echo "stage1_tail_headroom_v = $&headroom"
.endc
.end
