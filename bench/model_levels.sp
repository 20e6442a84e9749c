model_levels: level thresholds at the slicer inputs against the dac output, and the trim step
.include $ROOT/spice/slicer_bank.spice

vvdd vdd 0 {vdd}

* slicer clocks through 50 ohm, ck180 is ck0 shifted by 500 ps
vck0 ck0_src 0 dc 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
vck180 ck180_src 0 dc 0 pulse(0 {vdd} 0.8n 50p 50p 450p 1n)
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50

* input at the ctle output common mode through the ctle source resistance
vip inp_src 0 dc {vdd - 0.35}
vin inn_src 0 dc {vdd - 0.35}
rip inp_src inp 350
rin inn_src inn 350

* both taps share one code
vcode code 0 dc 0
be6 l6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
be5 l5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
be4 l4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
be3 l3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
be2 l2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
be1 l1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
be0 l0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
vzero zero 0 0

* trim of the even error slicer, sign-magnitude
vt5 t5 0 dc 0
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

xbank inp inn ck0 ck180 l6 l5 l4 l3 l2 l1 l0 l6 l5 l4 l3 l2 l1 l0
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ t5 t4 t3 t2 t1 t0 zero zero zero zero zero zero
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
op
let vcm = v(inp_src)
let high = v(vdd)
set vcm_value = "$&vcm"
set high_value = "$&high"
destroy all

setplot const
let threshold_e = vector(3)
let threshold_o = 0
let threshold_trim = 0
let threshold_data = 0
let pinned = 0
destroy all

* even tap thresholds at three codes, the odd tap's and the even data slicer's at code 0, and
* the even tap's at code 0 with trim +31. Each run reads the decision on the second edge of its
* clock, which follows one decision on the same input. The taps share one string and one selector
* design, so the odd tap differs from the even one by its slicer's own offset.
set points = ( 0 64 127 128 )
let index = 0
foreach point $points
  let code = $point
  if code > 127
    let code = 0
    set magnitude = ( 4 3 2 1 0 )
    foreach bit $magnitude
      alter vt$bit dc = $high_value
    end
  end
  alter vcode dc = $&code
  op
  let level = v(xbank.lvl_e) - v(xbank.lvl_ref)
  set level_value = "$&level"
  destroy all
  * the bank's gain on a level is 1.1 to 1.23 over the corners, so the bracket reaches 1.4
  let runs = 1
  let steps = 7
  let low_start = 0.95 * $level_value
  let high_start = 1.4 * $level_value
  if $point = 0
    let runs = 3
    let steps = 8
    let low_start = -0.04
    let high_start = 0.04
  end
  if $point = 128
    let low_start = threshold_e[0] + 0.03
    let high_start = threshold_e[0] + 0.13
  end
  let tap = 0
  while tap < runs
    set slicer = ee
    set edge = 1.4n
    set stop = 1.45n
    if tap = 1
      set slicer = eo
      set edge = 1.9n
      set stop = 1.95n
    end
    if tap = 2
      set slicer = de
      set edge = 1.4n
      set stop = 1.45n
    end
    set low = "$&low_start"
    set high = "$&high_start"
    set low_start_value = "$&low_start"
    set high_start_value = "$&high_start"
    set tap_value = "$&tap"
    let step = 0
    while step < steps
      let middle = ($low + $high) / 2
      set middle_value = "$&middle"
      let positive = $vcm_value + middle / 2
      let negative = $vcm_value - middle / 2
      alter vip dc = $&positive
      alter vin dc = $&negative
      * 10 ps gives the thresholds of a 5 ps step; 20 ps moved the odd tap's by one bisection step
      tran 5p $stop 0 10p
      let difference = v($slicer) - v(xbank.{$slicer}_b)
      meas tran decision find difference at=$edge > /dev/null
      if decision > 0
        set high = $middle_value
      else
        set low = $middle_value
      end
      destroy all
      let step = step + 1
    end
    let found = ($low + $high) / 2
    if $low = $low_start_value
      let pinned = 1
    end
    if $high = $high_start_value
      let pinned = 1
    end
    if $tap_value = 2
      let threshold_data = found
    end
    if $tap_value = 1
      let threshold_o = found
    end
    if $tap_value = 0
      if $point = 128
        let threshold_trim = found
      else
        let threshold_e[index] = found
      end
    end
    let tap = $tap_value + 1
  end
  let index = index + 1
end

* a search that never turned on one side has no threshold to print
if pinned > 0
  echo "model_levels failed: a threshold search ended at the edge of its bracket"
  quit
end

let index = 0
set printed = ( 0 64 127 )
foreach code $printed
  let threshold_mv = 1000 * threshold_e[index]
  echo "threshold_e_c$code = $&threshold_mv"
  let index = index + 1
end
let threshold_mv = 1000 * threshold_o
echo "threshold_o_c0 = $&threshold_mv"
let threshold_mv = 1000 * threshold_data
echo "threshold_data_c0 = $&threshold_mv"
let trim_step_mv = 1000 * (threshold_trim - threshold_e[0]) / 31
echo "trim_step_pos_mv = $&trim_step_mv"
.endc
.end
