slicer_trim: offset trim range and step by input bisection

vvdd vdd 0 {vdd}

* clock through 50 ohm, rising at 0.3 ns
vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_src clk 50

* input at the ctle output common mode through the ctle source resistance
vip inp_src 0 dc {vdd - 0.35}
vin inn_src 0 dc {vdd - 0.35}
rip inp_src inp 350
rin inn_src inn 350

* trim code, sign-magnitude
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* aux inputs at the level dac reference through its output resistance, as on a data slicer
vref ref_source 0 {vdd * 334 / 462}
rref ref_source lvl_ref 3.5k
cref lvl_ref 0 220f

xdut clk inp inn lvl_ref lvl_ref t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer

* retiming flop input
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln qload q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

.control
option klu
set num_threads=1
op
let vcm = v(inp_src)
let supply = v(vdd)
set vcm = "$&vcm"
set supply = "$&supply"
destroy all
set results = ( 0 0 0 )
set codes = ( 0 31 -31 )
let index = 0

foreach code $codes
  * sign-magnitude bits of the code
  let magnitude = abs($code)
  let sign = 0
  if $code < 0
    let sign = 1
  end
  let level5 = sign * $supply
  alter vt5 dc = $&level5
  let k = 0
  while k < 5
    let bit = floor(magnitude / 2^k) - 2 * floor(magnitude / 2^(k + 1))
    let level = bit * $supply
    alter vt$&k dc = $&level
    let k = k + 1
  end

  * one decision per run, bisection of the differential input
  * the third clock edge is read because the first edge after the operating point
  * lands about 10 mV high at full trim
  set low = -0.15
  set high = 0.15
  let step = 0
  while step < 13
    let middle = ($low + $high) / 2
    let positive = $vcm + middle / 2
    let negative = $vcm - middle / 2
    set middle_value = "$&middle"
    set step_value = "$&step"
    set index_value = "$&index"
    alter vip dc = $&positive
    alter vin dc = $&negative
    tran 5p 3n
    let difference = v(q) - v(qb)
    meas tran decision find difference at=2.95n
    if decision > 0
      set high = $middle_value
    else
      set low = $middle_value
    end
    destroy all
    let step = $step_value + 1
    let index = $index_value
  end
  let threshold = ($low + $high) / 2
  set threshold_$&index = "$&threshold"
  echo "threshold at code $code: $&threshold V"
  let index = index + 1
end

let zero = $threshold_0
let positive = $threshold_1
let negative = $threshold_2
let trim_step_mv = 1000 * (positive - negative) / 62
let trim_range_pos_mv = 1000 * (positive - zero)
let trim_range_neg_mv = 1000 * (zero - negative)
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
.endc
.end
