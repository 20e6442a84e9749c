sernap clock gate: clock path and slicer-clock enables started from rest, then ck_en toggled at swept instants

.include $ROOT/spice/clock_path.spice
.include $ROOT/spice/clock_route.spice

* supplies and the interpolator bias as the front end makes it
vvdd vdd 0 {vdd}
vvddclk vddclk 0 {vddclk}
ibias 0 iref 20u
xbias iref vbn_ctle vbn_pi vdd 0 rx_bias

* quadrature bench clocks through 50 ohm, all low until they start at 2 ns
vcki cki_source 0 pulse(0 {vddclk} 2n 50p 50p 450p 1n)
rcki cki_source cki 50
vckq ckq_source 0 pulse(0 {vddclk} 2.25n 50p 50p 450p 1n)
rckq ckq_source ckq 50
vckib ckib_source 0 pulse(0 {vddclk} 2.5n 50p 50p 450p 1n)
rckib ckib_source ckib 50
vckqb ckqb_source 0 pulse(0 {vddclk} 2.75n 50p 50p 450p 1n)
rckqb ckqb_source ckqb 50

* code 0, the reset code of the logic
vsel1 pi_sel[1] 0 0
vsel0 pi_sel[0] 0 0
vsel_b1 pi_sel_b[1] 0 {vddclk}
vsel_b0 pi_sel_b[0] 0 {vddclk}
vtherm7 pi_therm[7] 0 0
vtherm_b7 pi_therm_b[7] 0 {vddclk}
vtherm6 pi_therm[6] 0 0
vtherm_b6 pi_therm_b[6] 0 {vddclk}
vtherm5 pi_therm[5] 0 0
vtherm_b5 pi_therm_b[5] 0 {vddclk}
vtherm4 pi_therm[4] 0 0
vtherm_b4 pi_therm_b[4] 0 {vddclk}
vtherm3 pi_therm[3] 0 0
vtherm_b3 pi_therm_b[3] 0 {vddclk}
vtherm2 pi_therm[2] 0 0
vtherm_b2 pi_therm_b[2] 0 {vddclk}
vtherm1 pi_therm[1] 0 0
vtherm_b1 pi_therm_b[1] 0 {vddclk}
vtherm0 pi_therm[0] 0 0
vtherm_b0 pi_therm_b[0] 0 {vddclk}

xclock cki ckq ckib ckqb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ pi_therm_b[7] pi_therm_b[6] pi_therm_b[5] pi_therm_b[4] pi_therm_b[3] pi_therm_b[2] pi_therm_b[1] pi_therm_b[0]
+ ck_en0 ck_en180 vbn_pi ck0 ck180 ck0d ck180d vddclk 0 clock_path

xroute ck0 ck180 ck0d ck180d 0 clock_route

* four slicers on the slicer clocks, inputs at the ctle output common mode
vinp inp 0 {vdd - 0.35 + 0.05}
vinn inn 0 {vdd - 0.35 - 0.05}
vref ref_source 0 {vdd * 334 / 462}
rref ref_source lvl_ref 3.5k
cref lvl_ref 0 220f
xde ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 de de_b vdd 0 slicer
xee ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 ee ee_b vdd 0 slicer
xdo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 do do_b vdd 0 slicer
xeo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 eo eo_b vdd 0 slicer

* reset released as in the lane
vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_source rst_n 1k

* ck_en falls and rises in turn every 3.0625 ns from 24 ns, each edge 62.5 ps later in the ck0
* period than the one before. The last fall stops both slicer clocks, so no edge is cut off at the end
ven enable_source 0 pwl(0 {vdd} 24.0000n {vdd} 24.0500n 0 27.0625n 0 27.1125n {vdd}
+ 30.1250n {vdd} 30.1750n 0 33.1875n 0 33.2375n {vdd} 36.2500n {vdd} 36.3000n 0
+ 39.3125n 0 39.3625n {vdd} 42.3750n {vdd} 42.4250n 0 45.4375n 0 45.4875n {vdd}
+ 48.5000n {vdd} 48.5500n 0 51.5625n 0 51.6125n {vdd} 54.6250n {vdd} 54.6750n 0
+ 57.6875n 0 57.7375n {vdd} 60.7500n {vdd} 60.8000n 0 63.8125n 0 63.8625n {vdd}
+ 66.8750n {vdd} 66.9250n 0 69.9375n 0 69.9875n {vdd} 73.0000n {vdd} 73.0500n 0)
ren enable_source ck_en 1k

* deserialiser with its enable path
xdeser de do ee eo ck0d ck180d rst_n ck_en ck_en0 ck_en180
+ data7 data6 data5 data4 data3 data2 data1 data0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ clk250 clk125 vdd 0 deser

* logic inputs on the deserialiser outputs
.subckt logic_input line vdd vss
xn output line vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xp output line vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
croute line vss 10f
.ends
xload_data0 data0 vdd 0 logic_input
xload_data1 data1 vdd 0 logic_input
xload_data2 data2 vdd 0 logic_input
xload_data3 data3 vdd 0 logic_input
xload_data4 data4 vdd 0 logic_input
xload_data5 data5 vdd 0 logic_input
xload_data6 data6 vdd 0 logic_input
xload_data7 data7 vdd 0 logic_input
xload_err0 err0 vdd 0 logic_input
xload_err1 err1 vdd 0 logic_input
xload_err2 err2 vdd 0 logic_input
xload_err3 err3 vdd 0 logic_input
xload_err4 err4 vdd 0 logic_input
xload_err5 err5 vdd 0 logic_input
xload_err6 err6 vdd 0 logic_input
xload_err7 err7 vdd 0 logic_input
xload_clk250 clk250 vdd 0 logic_input
xload_clk125 clk125 vdd 0 logic_input

* the enable was high before the bench clocks stopped, so its latches hold it
.ic v(xdeser.xenable1.a_891_413_net)={vdd} v(xdeser.enable0_open_high_s)=0 v(xdeser.enable180_open_high_s)=0

.options klu
.control
set num_threads=1
save cki ck0 ck180 ck0d ck180d ck_en ck_en0 ck_en180 xclock.mid_a xclock.mid_b ckib vddclk vdd
tran 2p 77n 0 20p
linearize
let points = length(time)
let half = v(vddclk)[0]/2
let lower_level = 0.25*v(vddclk)[0]
let upper_level = 0.75*v(vddclk)[0]
let toggles_from = 23.0n
let missing = 0

* first slicer clock edges after the first edge of their own bench clock
meas tran bench_first when v(cki)=$&half rise=1
meas tran bench180_first when v(ckib)=$&half rise=1
meas tran ck0_first when v(ck0)=$&half rise=1 from=$&bench_first
meas tran ck180_first when v(ck180)=$&half rise=1 from=$&bench180_first
let start_edge_ps = max(ck0_first - bench_first, ck180_first - bench180_first)*1e12

* rising edges of each slicer clock against the bench clock until the toggles start
let settle_ps = 0
let drift_ps = 0
foreach clock ck0 ck180
  let lower = v($clock)[0,points-2] - half
  let upper = v($clock)[1,points-1] - half
  let moment = time[0,points-2]
  let rises_flags = ((lower lt 0)*(upper ge 0))*(moment lt toggles_from)
let rises = floor(mean(rises_flags)*length(rises_flags) + 0.5)
  let phase = vector(rises)
  let stamp = vector(rises)
  let k = 0
  let from = bench_first
  while k < rises
    let edge = 0
    meas tran edge when v($clock)=$&half rise=1 from=$&from > /dev/null
    if edge le from
      let missing = missing + 1
      break
    end
    let stamp[k] = edge
    let phase[k] = (edge - bench_first - 1n*floor((edge - bench_first)/1n))*1e12
    let from = edge + 10p
    let k = k + 1
  end
  let final = phase[rises - 1]
  let k = rises - 1
  let settled_at = stamp[0]
  while k ge 0
    let gap = abs(phase[k] - final)
    if gap gt 500
      let gap = 1000 - gap
    end
    if gap gt 5
      let settled_at = stamp[k + 1]
      break
    end
    let k = k - 1
  end
  let clock_settle_ps = (settled_at - bench_first)*1e12
  if clock_settle_ps gt settle_ps
    let settle_ps = clock_settle_ps
  end

  * phase movement over the last 10 ns before the toggles, which must be below the settling band
  let early = phase[rises - 11]
  let gap = abs(early - final)
  if gap gt 500
    let gap = 1000 - gap
  end
  if gap gt drift_ps
    let drift_ps = gap
  end
end

* pulses at 50% from the first slicer clock edge, and complete swings at 25% and 75%
let narrowest_high_ps = 1e6
let narrowest_low_ps = 1e6
let narrowest_high_ns = 0
let narrowest_low_ns = 0
let runt_crossings = 0
let gated_stops = 1000
foreach clock ck0 ck180
  let lower = v($clock)[0,points-2]
  let upper = v($clock)[1,points-1]
  let moment = time[0,points-2]
  let active = moment gt (bench_first + 0.2n)
  let rises_flags = ((lower lt half)*(upper ge half))*active
let rises = floor(mean(rises_flags)*length(rises_flags) + 0.5)
  let rises_low_flags = ((lower lt lower_level)*(upper ge lower_level))*active
let rises_low = floor(mean(rises_low_flags)*length(rises_low_flags) + 0.5)
  let rises_high_flags = ((lower lt upper_level)*(upper ge upper_level))*active
let rises_high = floor(mean(rises_high_flags)*length(rises_high_flags) + 0.5)
  let runt_crossings = runt_crossings + abs(rises_low - rises) + abs(rises_high - rises)
  let stops = 0
  let k = 0
  let from = bench_first + 0.2n
  while k < rises
    let rise_at = 0
    let fall_at = 0
    meas tran rise_at when v($clock)=$&half rise=1 from=$&from > /dev/null
    if rise_at le from
      let missing = missing + 1
      break
    end
    if k gt 0
      let low_ps = (rise_at - fall_before)*1e12
      if low_ps lt narrowest_low_ps
        let narrowest_low_ps = low_ps
        let narrowest_low_ns = rise_at*1e9
      end
    end
    if k lt rises - 1
      meas tran fall_at when v($clock)=$&half fall=1 from=$&rise_at > /dev/null
      if fall_at le rise_at
        let missing = missing + 1
        break
      end
      let high_ps = (fall_at - rise_at)*1e12
      if high_ps lt narrowest_high_ps
        let narrowest_high_ps = high_ps
        let narrowest_high_ns = fall_at*1e9
      end
      if high_ps gt 2000
        let stops = stops + 1
      end
      let fall_before = fall_at
      let from = fall_at + 10p
    end
    let k = k + 1
  end
  if stops lt gated_stops
    let gated_stops = stops
  end
end

* enable edges inside the low phase of their own nand clock input
let enable_margin_ps = 1e6
let enable_edges = 0
let enable_half = v(vdd)[0]/2
let branch = 0
while branch < 2
  if branch eq 0
    let level = v(ck_en0)
    let gate = v(xclock.mid_a)
  else
    let level = v(ck_en180)
    let gate = v(xclock.mid_b)
  end
  let lower = level[0,points-2] - enable_half
  let upper = level[1,points-1] - enable_half
  let moment = time[0,points-2]
  let crossings_flags = ((lower*upper) lt 0)*(moment gt toggles_from)
let crossings = floor(mean(crossings_flags)*length(crossings_flags) + 0.5)
  let enable_edges = enable_edges + crossings
  let k = 0
  let from = toggles_from
  while k < crossings
    let edge = 0
    let gate_fall = 0
    let gate_rise = 0
    meas tran edge when level=$&enable_half cross=1 from=$&from > /dev/null
    if edge le from
      let missing = missing + 1
      break
    end
    let before = edge - 1n
    meas tran gate_fall when gate=$&half fall=last from=$&before to=$&edge > /dev/null
    meas tran gate_rise when gate=$&half rise=1 from=$&edge > /dev/null
    if gate_fall le before
      let missing = missing + 1
      break
    end
    if gate_rise le edge
      let missing = missing + 1
      break
    end
    let margin = min(edge - gate_fall, gate_rise - edge)*1e12
    if margin lt enable_margin_ps
      let enable_margin_ps = margin
    end
    let from = edge + 10p
    let k = k + 1
  end
  let branch = branch + 1
end

if missing gt 0
  echo "error: $&missing clock edges not found"
else
  if drift_ps gt 2.5
    echo "error: phase still moving by $&drift_ps ps before the toggles"
  else
    let settle_ns = settle_ps/1000
    echo "settle_ns = $&settle_ns"
  end
  echo "start_edge_ps = $&start_edge_ps"
  echo "drift_ps = $&drift_ps"
  let narrowest_pulse_ps = min(narrowest_high_ps, narrowest_low_ps)
  echo "narrowest_pulse_ps = $&narrowest_pulse_ps"
  echo "narrowest_high_ps = $&narrowest_high_ps"
  echo "narrowest_low_ps = $&narrowest_low_ps"
  echo "narrowest_high_ns = $&narrowest_high_ns"
  echo "narrowest_low_ns = $&narrowest_low_ns"
  echo "runt_crossings = $&runt_crossings"
  echo "gated_stops = $&gated_stops"
  echo "enable_edges = $&enable_edges"
  echo "enable_margin_ps = $&enable_margin_ps"
end
.endc
.end
