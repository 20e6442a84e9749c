level_dac: level step, full scale at the error slicer input and settling under slicer load
.include $ROOT/spice/slicer_bank.spice

vvdd vdd 0 {vdd}

* slicer clocks through 50 ohm, ck180 is ck0 shifted by 500 ps
vck0 ck0_src 0 dc 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
vck180 ck180_src 0 dc 0 pulse(0 {vdd} 0.8n 50p 50p 450p 1n)
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50

* input at the ctle output common mode through the ctle source resistance
vip inp_src 0 dc 1.45
vin inn_src 0 dc 1.45
rip inp_src inp 350
rin inn_src inn 350

* level code from the register, 100 ps edges
vl5 l5 0 dc 0 pwl(0 0)
vl4 l4 0 dc 0 pwl(0 0)
vl3 l3 0 dc 0 pwl(0 0)
vl2 l2 0 dc 0 pwl(0 0)
vl1 l1 0 dc 0 pwl(0 0)
vl0 l0 0 dc 0 pwl(0 0)
vzero zero 0 0

xbank inp inn ck0 ck180 l5 l4 l3 l2 l1 l0
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ de do ee eo vdd 0 slicer_bank

* retiming flop inputs
xlp1 load_de de vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln1 load_de de 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xlp2 load_do do vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln2 load_do do 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xlp3 load_ee ee vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln3 load_ee ee 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xlp4 load_eo eo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln4 load_eo eo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

.control
option klu
set num_threads=1

* dac output at every code
let code = 0
let level = vector(64)
while code < 64
  let remainder = code
  let k = 0
  while k < 6
    let bit = remainder - 2 * floor(remainder / 2)
    let remainder = floor(remainder / 2)
    let value = 1.8 * bit
    alter vl$&k dc = $&value
    let k = k + 1
  end
  op
  let level[code] = v(xbank.lvl) - v(xbank.lvl_ref)
  let code = code + 1
end
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = level[k + 1] - level[k]
  let k = k + 1
end
let step_max = maximum(steps)
let step_min = minimum(steps)
let full_scale = level[63]
set dac_step_max = "$&step_max"
set dac_step_min = "$&step_min"
set dac_full_scale = "$&full_scale"
destroy all

* error slicer threshold at codes 0 and 63, one decision per run on the third ck0 edge
set codes = ( 0 63 )
let index = 0
foreach code $codes
  let value = 1.8 * $code / 63
  let centre = 0.008 * $code
  set bit_value = "$&value"
  alter vl5 dc = $bit_value
  alter @vl5[pwl] = [ 0 $bit_value ]
  alter vl4 dc = $bit_value
  alter @vl4[pwl] = [ 0 $bit_value ]
  alter vl3 dc = $bit_value
  alter @vl3[pwl] = [ 0 $bit_value ]
  alter vl2 dc = $bit_value
  alter @vl2[pwl] = [ 0 $bit_value ]
  alter vl1 dc = $bit_value
  alter @vl1[pwl] = [ 0 $bit_value ]
  alter vl0 dc = $bit_value
  alter @vl0[pwl] = [ 0 $bit_value ]
  set index_value = "$&index"
  let low_start = centre - 0.05
  let high_start = centre + 0.05
  set low = "$&low_start"
  set high = "$&high_start"
  let step = 0
  while step < 11
    let middle = ($low + $high) / 2
    let positive = 1.45 + middle / 2
    let negative = 1.45 - middle / 2
    set middle_value = "$&middle"
    set step_value = "$&step"
    alter vip dc = $&positive
    alter vin dc = $&negative
    tran 5p 3n
    let difference = v(ee) - v(xbank.ee_b)
    meas tran decision find difference at=2.95n
    if decision > 0
      set high = $middle_value
    else
      set low = $middle_value
    end
    destroy all
    let step = $step_value + 1
  end
  let threshold = ($low + $high) / 2
  set threshold_$index_value = "$&threshold"
  echo "error threshold at code $code: $&threshold V"
  let index = $index_value + 1
end

* settling under slicer kickback, code 0 to 63 at 5 ns and back at 25 ns
* the level is read at each ck0 sampling instant, 70 ps after the clock edge,
* because the kickback ripple between decisions is larger than half a step
alter vip dc = 1.45
alter vin dc = 1.45
alter vl5 dc = 0
alter @vl5[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
alter vl4 dc = 0
alter @vl4[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
alter vl3 dc = 0
alter @vl3[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
alter vl2 dc = 0
alter @vl2[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
alter vl1 dc = 0
alter @vl1[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
alter vl0 dc = 0
alter @vl0[pwl] = [ 0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0 ]
tran 10p 45n
let level = v(xbank.lvl) - v(xbank.lvl_ref)
let sampled = vector(45)
let cycle = 0
while cycle < 45
  let instant = cycle * 1n + 0.395n
  meas tran sample find level at=$&instant
  let sampled[cycle] = sample
  let cycle = cycle + 1
end
let tolerance = $dac_step_max / 2
let final_high = mean(sampled[22,24])
let final_low = mean(sampled[42,44])
let settle_high = 0
let settle_low = 0
let cycle = 5
while cycle < 25
  if abs(sampled[cycle] - final_high) > tolerance
    let settle_high = cycle + 1.395 - 5
  end
  let cycle = cycle + 1
end
let cycle = 25
while cycle < 45
  if abs(sampled[cycle] - final_low) > tolerance
    let settle_low = cycle + 1.395 - 25
  end
  let cycle = cycle + 1
end
let level_settle_ns = max(settle_high, settle_low)
let kickback_mv = 1000 * final_low

let gain = ($threshold_1 - $threshold_0) / $dac_full_scale
let level_full_scale_mv = 1000 * ($threshold_1 - $threshold_0)
let level_lsb_mv = 1000 * gain * $dac_step_max
let level_min_step_mv = 1000 * gain * $dac_step_min
echo "level_lsb_mv = $&level_lsb_mv"
echo "level_min_step_mv = $&level_min_step_mv"
echo "level_full_scale_mv = $&level_full_scale_mv"
echo "level_settle_ns = $&level_settle_ns"
echo "level_gain = $&gain"
echo "level_kickback_mv = $&kickback_mv"
.endc
.end
