ctle_pulse: single-bit response through the channel and the front end
.include $ROOT/spice/front_end.spice
.include $ROOT/build/channel/channel.spice

vvdd vdd 0 {vdd}
vctl off 0 0
iref1 vdd iref 20u

* 1.0 Vppd bit of 500 ps (2.0 V open circuit), 60 ps 20-80 % edges, after 5 ns at zero
vtxp txp_src 0 pulse(0 1 5n 100p 100p 400p 1)
vtxn txn_src 0 pulse(0 -1 5n 100p 100p 400p 1)
rtxp txp_src txp 50
rtxn txn_src txn 50
xchannel txp txn padp padn channel

xfe padp padn outp outn iref vbn_pi off off off vdd 0 front_end
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
tran 2p 12n
let pads = v(padp) - v(padn)
let out = v(outp) - v(outn)
meas tran pads_base avg pads from=4n to=5n
meas tran out_base avg out from=4n to=5n
let pads_bit = pads - pads_base
let out_bit = out - out_base
meas tran pads_peak max pads_bit from=5n to=12n
meas tran out_peak max out_bit from=5n to=12n
meas tran out_peak_at max_at out_bit from=5n to=12n

* cursors every 500 ps around the peak, in the symbol convention (half the 1.0 V bit)
let t_pre = out_peak_at - 500p
let t_post1 = out_peak_at + 500p
let t_post2 = out_peak_at + 1000p
let t_post3 = out_peak_at + 1500p
meas tran out_pre find out_bit at=$&t_pre
meas tran out_post1 find out_bit at=$&t_post1
meas tran out_post2 find out_bit at=$&t_post2
meas tran out_post3 find out_bit at=$&t_post3
let h0 = 500 * out_peak
let hm1 = 500 * out_pre
let h1 = 500 * out_post1
let h2 = 500 * out_post2
let h3 = 500 * out_post3
let pads_h0 = 500 * pads_peak
let delay = (out_peak_at - 5.05n) * 1e12
echo "pads_h0_mv = $&pads_h0"
echo "h0_mv = $&h0"
echo "hm1_mv = $&hm1"
echo "h1_mv = $&h1"
echo "h2_mv = $&h2"
echo "h3_mv = $&h3"
echo "peak_delay_ps = $&delay"
.endc
.end
