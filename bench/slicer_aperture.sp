slicer_aperture: sampling instant, clock to output delay, sensitivity and input loads

vvdd vdd 0 {vdd}

* clock through 50 ohm, rising edges at 0.3 ns + k ns, 50% at 0.325 ns + k ns
vck ck_src 0 dc 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_src clk 50

* differential test pattern at the ctle output common mode, 350 ohm per side
vpattern pattern 0 dc 0 pwl(0 -10m 0.95n -10m 1n 10m 1.95n 10m 2n -10m)
vstep step 0 dc 0 pulse(0 0 10n 30p 30p 10n 20n)
eip inp_src 0 value={vdd - 0.35 + (v(pattern) + v(step)) / 2}
ein inn_src 0 value={vdd - 0.35 - (v(pattern) + v(step)) / 2}
vip inp_src inp_drive dc 0 ac 1
rip inp_drive inp 350
rin inn_src inn 350

* aux inputs at the level dac reference through its output resistance, as on a data slicer
* the string divides vdd, so the tap follows the supply
vl l0 0 0
vref ref_source 0 {vdd * 334 / 462}
rref ref_source lvl_ref 3.5k
cref lvl_ref 0 220f

xdut clk inp inn lvl_ref lvl_ref l0 l0 l0 l0 l0 l0 q qb vdd 0 slicer

* retiming flop input
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln qload q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

.control
option klu
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* clock to q at 10 mV, both output edges, and the clock charge
tran 2p 3.3n
meas tran delay_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
meas tran delay_fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1
let clock_current = -i(vck)
meas tran clock_charge integ clock_current from=1.2n to=1.6n
let clk_to_q_ps = 1e12 * max(delay_rise, delay_fall)
let clk_cap_ff = 1e15 * clock_charge / v(vdd)[0]
set clk_to_q = "$&clk_to_q_ps"
set clk_cap = "$&clk_cap_ff"
destroy all

* sampling instant: a 5 mV step around the third clock edge, bisection of its time
alter @vpattern[pwl] = [ 0 -5m 3.3n -5m ]
set early = 2.125e-9
set late = 2.525e-9
let step = 0
while step < 12
  let middle = ($early + $late) / 2
  set middle_value = "$&middle"
  set step_value = "$&step"
  alter @vstep[pulse] = [ 0 10m $middle_value 30p 30p 10n 20n ]
  tran 2p 3.3n
  let difference = v(q) - v(qb)
  meas tran decision find difference at=3.25n
  if decision > 0
    set early = $middle_value
  else
    set late = $middle_value
  end
  destroy all
  let step = $step_value + 1
end
let aperture_ps = 1e12 * (($early + $late) / 2 + 15p - 2.325n)

* sensitivity: least input decided correctly at two edges in a row after the opposite decision,
* with both signs; memory that flips or repeats the last decision, or an offset, fails one of them
alter @vstep[pulse] = [ 0 0 10n 30p 30p 10n 20n ]
set small = -3
set large = 1.3
let step = 0
while step < 14
  let middle = ($small + $large) / 2
  let amplitude = 1e-3 * 10^middle
  let negative = -amplitude
  set middle_value = "$&middle"
  set step_value = "$&step"
  set plus = "$&amplitude"
  set minus = "$&negative"
  alter @vpattern[pwl] = [ 0 $minus 0.95n $minus 1n $plus 3.3n $plus ]
  tran 2p 3.3n
  let difference = v(q) - v(qb)
  meas tran rise_second find difference at=2.275n
  meas tran rise_third find difference at=3.275n
  set rising_ok = 0
  if rise_second > 0 & rise_third > 0
    set rising_ok = 1
  end
  destroy all
  alter @vpattern[pwl] = [ 0 $plus 0.95n $plus 1n $minus 3.3n $minus ]
  tran 2p 3.3n
  let difference = v(q) - v(qb)
  meas tran fall_second find difference at=2.275n
  meas tran fall_third find difference at=3.275n
  if $rising_ok = 1 & fall_second < 0 & fall_third < 0
    set large = $middle_value
  else
    set small = $middle_value
  end
  destroy all
  let step = $step_value + 1
end
let sensitivity_mv = 10^$large

* input load per side with the clock low and high
alter @vpattern[pwl] = [ 0 0 3.3n 0 ]
ac lin 1 1e9 1e9
let input_low = imag(i(vip)) / (2 * pi * 1e9 * mag(v(inp)))
set input_low_ff = "$&input_low"
alter vck dc = $supply
ac lin 1 1e9 1e9
let input_high = imag(i(vip)) / (2 * pi * 1e9 * mag(v(inp)))
let input_cap_ff = 1e15 * max(abs($input_low_ff), abs(input_high))

let clk_to_q_ps = $clk_to_q
let clk_cap_ff = $clk_cap
echo "aperture_ps = $&aperture_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "sensitivity_mv = $&sensitivity_mv"
echo "clk_cap_ff = $&clk_cap_ff"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
