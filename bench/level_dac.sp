level_dac: both taps at the error slicer inputs, step, full scale, settling and cross-talk
.include $ROOT/spice/slicer_bank.spice

vvdd vdd 0 {vdd}

* slicer clocks through 50 ohm, ck180 is ck0 shifted by 500 ps
vck0 ck0_src 0 dc 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
vck180 ck180_src 0 dc 0 pulse(0 {vdd} 0.8n 50p 50p 450p 1n)
rck0 ck0_src ck0 50
rck180 ck180_src ck180 50

* input at the ctle output common mode through the ctle source resistance
vip inp_src 0 dc {vdd - 0.35} pwl(0 {vdd - 0.35})
vin inn_src 0 dc {vdd - 0.35} pwl(0 {vdd - 0.35})
rip inp_src inp 350
rin inn_src inn 350

* level codes from the register through its output resistance, 100 ps edges
ve6 e6_src 0 dc 0 pwl(0 0)
ve5 e5_src 0 dc 0 pwl(0 0)
ve4 e4_src 0 dc 0 pwl(0 0)
ve3 e3_src 0 dc 0 pwl(0 0)
ve2 e2_src 0 dc 0 pwl(0 0)
ve1 e1_src 0 dc 0 pwl(0 0)
ve0 e0_src 0 dc 0 pwl(0 0)
vo6 o6_src 0 dc 0 pwl(0 0)
vo5 o5_src 0 dc 0 pwl(0 0)
vo4 o4_src 0 dc 0 pwl(0 0)
vo3 o3_src 0 dc 0 pwl(0 0)
vo2 o2_src 0 dc 0 pwl(0 0)
vo1 o1_src 0 dc 0 pwl(0 0)
vo0 o0_src 0 dc 0 pwl(0 0)
re6 e6_src e6 1k
re5 e5_src e5 1k
re4 e4_src e4 1k
re3 e3_src e3 1k
re2 e2_src e2 1k
re1 e1_src e1 1k
re0 e0_src e0 1k
ro6 o6_src o6 1k
ro5 o5_src o5 1k
ro4 o4_src o4 1k
ro3 o3_src o3 1k
ro2 o2_src o2 1k
ro1 o1_src o1 1k
ro0 o0_src o0 1k
vzero zero 0 0

xbank inp inn ck0 ck180 e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0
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
op
let vcm = v(inp_src)
let high = v(vdd)
set vcm_value = "$&vcm"
set high_value = "$&high"
destroy all
save ee eo xbank.ee_b xbank.eo_b xbank.lvl_e xbank.lvl_o xbank.lvl_ref

* results survive each run in the constants plot
setplot const
let dac_e = vector(128)
let dac_o = vector(128)
let level_e = vector(128)
let level_o = vector(128)
let ratio_e = vector(5)
let ratio_o = vector(5)
let threshold_e = vector(5)
let threshold_o = vector(5)
let kickback_e = 0
let kickback_o = 0
let ref_level = 0
let level_settle_ns = 0
let level_settle_rise_ns = 0
let level_settle_fall_ns = 0
let level_cross_kick_mv = 0

* dac output of both taps at every code
let code = 0
while code < 128
  let remainder = code
  let k = 0
  while k < 7
    let bit = remainder - 2 * floor(remainder / 2)
    let remainder = floor(remainder / 2)
    let value = $high_value * bit
    alter ve$&k dc = $&value
    alter vo$&k dc = $&value
    let k = k + 1
  end
  op
  let dac_e[code] = v(xbank.lvl_e) - v(xbank.lvl_ref)
  let dac_o[code] = v(xbank.lvl_o) - v(xbank.lvl_ref)
  let ref_level[0] = v(xbank.lvl_ref)
  destroy all
  let code = code + 1
end

let dac_step_max = 0
let dac_step_min = 1
let code = 0
while code < 127
  let dac_step_max = max(dac_step_max, max(dac_e[code + 1] - dac_e[code], dac_o[code + 1] - dac_o[code]))
  let dac_step_min = min(dac_step_min, min(dac_e[code + 1] - dac_e[code], dac_o[code + 1] - dac_o[code]))
  let code = code + 1
end
let dac_step_max_mv = 1000 * dac_step_max
let dac_step_min_mv = 1000 * dac_step_min
let dac_full_scale_mv = 1000 * min(dac_e[127], dac_o[127])
echo "level_ref_v = $&ref_level"
echo "level_dac_step_max_mv = $&dac_step_max_mv"
echo "level_dac_step_min_mv = $&dac_step_min_mv"
echo "level_dac_full_scale_mv = $&dac_full_scale_mv"

* error slicer thresholds at five codes, one decision of each error slicer per run, read after
* the second edge of its clock; the input holds the even slicer's trial value around ck0 edges
* and the odd one's around ck180 edges, so both taps are searched in the same runs
* each search starts in a bracket of 60 mV at code 0 and, above it, of 12 mV plus 24% of the dac
* output around the threshold that the ratio of the code below predicts (1.16 for code 32), and
* halves it until it is under 0.25 mV. A search that never turns on one side ran into an end of
* its bracket and is repeated over the wide bracket of 0.5 to 2.5 times the dac output, 30 mV
* either side, in 12 runs
set points = ( 0 32 64 96 127 )
let index = 0
foreach code $points
  let remainder = $code
  let k = 0
  while k < 7
    let bit = remainder - 2 * floor(remainder / 2)
    let remainder = floor(remainder / 2)
    let value = $high_value * bit
    alter ve{$&k} dc = $&value
    alter @ve{$&k}[pwl] = [ 0 $&value ]
    alter vo{$&k} dc = $&value
    alter @vo{$&k}[pwl] = [ 0 $&value ]
    let k = k + 1
  end
  let attempt = 0
  while attempt < 2
    if attempt = 0
      if index = 0
        let low_e_start = -0.03
        let high_e_start = 0.03
        let low_o_start = -0.03
        let high_o_start = 0.03
      else
        if index = 1
          let guess_e = 1.16
          let guess_o = 1.16
        else
          let guess_e = ratio_e[index - 1]
          let guess_o = ratio_o[index - 1]
        end
        let centre_e = threshold_e[0] + guess_e * dac_e[$code]
        let centre_o = threshold_o[0] + guess_o * dac_o[$code]
        let half_e = 0.006 + 0.12 * dac_e[$code]
        let half_o = 0.006 + 0.12 * dac_o[$code]
        let low_e_start = centre_e - half_e
        let high_e_start = centre_e + half_e
        let low_o_start = centre_o - half_o
        let high_o_start = centre_o + half_o
      end
      let bracket = max(high_e_start - low_e_start, high_o_start - low_o_start)
      let steps = 0
      while bracket > 0.00025
        let bracket = bracket / 2
        let steps = steps + 1
      end
    else
      let steps = 12
      let low_e_start = 0.5 * dac_e[$code] - 0.03
      let high_e_start = 2.5 * dac_e[$code] + 0.03
      let low_o_start = 0.5 * dac_o[$code] - 0.03
      let high_o_start = 2.5 * dac_o[$code] + 0.03
    end
    set low_e = "$&low_e_start"
    set high_e = "$&high_e_start"
    set low_o = "$&low_o_start"
    set high_o = "$&high_o_start"
    let turns_e_up = 0
    let turns_e_down = 0
    let turns_o_up = 0
    let turns_o_down = 0
    let step = 0
    while step < steps
      let middle_e = ($low_e + $high_e) / 2
      let middle_o = ($low_o + $high_o) / 2
      set middle_e_value = "$&middle_e"
      set middle_o_value = "$&middle_o"
      let pe = $vcm_value + middle_e / 2
      let ne = $vcm_value - middle_e / 2
      let po = $vcm_value + middle_o / 2
      let no = $vcm_value - middle_o / 2
      set pe = "$&pe"
      set ne = "$&ne"
      set po = "$&po"
      set no = "$&no"
      alter @vip[pwl] = [ 0 $pe 0.55n $pe 0.6n $po 1.05n $po 1.1n $pe 1.55n $pe 1.6n $po 2.5n $po ]
      alter @vin[pwl] = [ 0 $ne 0.55n $ne 0.6n $no 1.05n $no 1.1n $ne 1.55n $ne 1.6n $no 2.5n $no ]
      tran 10p 2.5n
      let difference_e = v(ee) - v(xbank.ee_b)
      let difference_o = v(eo) - v(xbank.eo_b)
      meas tran decision_e find difference_e at=1.95n
      meas tran decision_o find difference_o at=2.45n
      if decision_e > 0
        set high_e = $middle_e_value
        let turns_e_down = 1
      else
        set low_e = $middle_e_value
        let turns_e_up = 1
      end
      if decision_o > 0
        set high_o = $middle_o_value
        let turns_o_down = 1
      else
        set low_o = $middle_o_value
        let turns_o_up = 1
      end
      destroy all
      let step = step + 1
    end
    let inside = turns_e_up * turns_e_down * turns_o_up * turns_o_down
    if inside > 0
      break
    end
    if attempt > 0
      echo "error: the threshold search at code $code left its wide bracket"
      quit
    end
    echo "threshold search at code $code left its bracket, repeated over the wide one"
    let attempt = attempt + 1
  end
  let threshold_e[index] = ($low_e + $high_e) / 2
  let threshold_o[index] = ($low_o + $high_o) / 2
  if $code > 0
    let ratio_e[index] = (threshold_e[index] - threshold_e[0]) / dac_e[$code]
    let ratio_o[index] = (threshold_o[index] - threshold_o[0]) / dac_o[$code]
  end
  let threshold_e_mv = 1000 * threshold_e[index]
  let threshold_o_mv = 1000 * threshold_o[index]
  echo "threshold at code $code: $&threshold_e_mv mV even, $&threshold_o_mv mV odd"
  let index = index + 1
end
let ratio_e[0] = ratio_e[1]
let ratio_o[0] = ratio_o[1]
alter @vip[pwl] = [ 0 $vcm_value ]
alter @vin[pwl] = [ 0 $vcm_value ]

* input-referred level of every code
foreach tap e o
  let code = 0
  while code < 128
    let segment = floor(code / 32)
    if segment > 3
      let segment = 3
    end
    let start = 32 * segment
    let stop = 32 * segment + 32
    if segment = 3
      let stop = 127
    end
    let ratio = ratio_{$tap}[segment] + (code - start) / (stop - start) * (ratio_{$tap}[segment + 1] - ratio_{$tap}[segment])
    let level_{$tap}[code] = ratio * dac_{$tap}[code]
    let code = code + 1
  end
end
let code = 0
while code < 128
  let level_mv = 1000 * level_e[code]
  if code < 10
    echo "level_e_c00{$&code}_mv = $&level_mv"
  else
    if code < 100
      echo "level_e_c0{$&code}_mv = $&level_mv"
    else
      echo "level_e_c{$&code}_mv = $&level_mv"
    end
  end
  let code = code + 1
end
let lsb = 0
let least_step = 1
let code = 0
while code < 127
  let lsb = max(lsb, max(level_e[code + 1] - level_e[code], level_o[code + 1] - level_o[code]))
  let least_step = min(least_step, min(level_e[code + 1] - level_e[code], level_o[code + 1] - level_o[code]))
  let code = code + 1
end
let level_full_scale_e_mv = 1000 * (threshold_e[4] - threshold_e[0])
let level_full_scale_o_mv = 1000 * (threshold_o[4] - threshold_o[0])
let level_full_scale_mv = min(level_full_scale_e_mv, level_full_scale_o_mv)
let level_lsb_mv = 1000 * lsb
let level_min_step_mv = 1000 * least_step
let level_offset_e_mv = 1000 * threshold_e[0]
let level_offset_o_mv = 1000 * threshold_o[0]
echo "level_full_scale_e_mv = $&level_full_scale_e_mv"
echo "level_full_scale_o_mv = $&level_full_scale_o_mv"
echo "level_offset_e_mv = $&level_offset_e_mv"
echo "level_offset_o_mv = $&level_offset_o_mv"

* settling under slicer kickback, one tap from code 0 to 127 at 5 ns and back at 25 ns while
* the other holds code 64, read at each sampling instant of the tap's own slicer because the
* kickback ripple between decisions is larger than half a step
let tolerance = dac_step_max / 2
let pass = 0
foreach tap e o
  if pass = 0
    set other = o
    set first = 0.395e-9
  else
    set other = e
    set first = 0.895e-9
  end
  let k = 0
  while k < 7
    alter v{$tap}$&k dc = 0
    alter @v{$tap}{$&k}[pwl] = [ 0 0 5n 0 5.1n $high_value 25n $high_value 25.1n 0 ]
    alter v{$other}$&k dc = 0
    alter @v{$other}{$&k}[pwl] = [ 0 0 ]
    let k = k + 1
  end
  alter v{$other}6 dc = $high_value
  alter @v{$other}6[pwl] = [ 0 $high_value ]
  tran 10p 45n
  let moving = v(xbank.lvl_{$tap}) - v(xbank.lvl_ref)
  let held = v(xbank.lvl_{$other}) - v(xbank.lvl_ref)
  let sampled = vector(45)
  let held_sampled = vector(45)
  let cycle = 0
  while cycle < 45
    let instant = cycle * 1e-9 + $first
    meas tran sample find moving at=$&instant
    meas tran held_sample find held at=$&instant
    let sampled[cycle] = sample
    let held_sampled[cycle] = held_sample
    let cycle = cycle + 1
  end
  let final_high = mean(sampled[22,24])
  let final_low = mean(sampled[42,44])
  let held_before = mean(held_sampled[2,4])
  let cycle = 5
  while cycle < 45
    if cycle < 25
      if abs(sampled[cycle] - final_high) > tolerance
        let level_settle_rise_ns[0] = max(level_settle_rise_ns, cycle + 1 - 5)
      end
    else
      if abs(sampled[cycle] - final_low) > tolerance
        let level_settle_fall_ns[0] = max(level_settle_fall_ns, cycle + 1 - 25)
      end
    end
    let level_cross_kick_mv[0] = max(level_cross_kick_mv, 1000 * abs(held_sampled[cycle] - held_before))
    let cycle = cycle + 1
  end
  let kickback_{$tap}[0] = 1000 * final_low
  destroy all
  let pass = pass + 1
end
let level_settle_ns[0] = max(level_settle_rise_ns, level_settle_fall_ns)

echo "level_lsb_mv = $&level_lsb_mv"
echo "level_min_step_mv = $&level_min_step_mv"
echo "level_full_scale_mv = $&level_full_scale_mv"
echo "level_settle_ns = $&level_settle_ns"
echo "level_settle_rise_ns = $&level_settle_rise_ns"
echo "level_settle_fall_ns = $&level_settle_fall_ns"
echo "level_cross_kick_mv = $&level_cross_kick_mv"
echo "level_kickback_e_mv = $&kickback_e"
echo "level_kickback_o_mv = $&kickback_o"
.endc
.end
