clock path phase against interpolator code

.include $ROOT/spice/clock_path.spice
.include $ROOT/spice/clock_route.spice

* supplies
vclk vddclk 0 {vddclk}
vvdd vdd 0 {vdd}

* interpolator bias from rx_bias, as the front end makes it, iref swept by make iref_sweep
.param iref = 20u
ibias vdd iref {iref}
xbias iref vbn_ctle vbn_pi vdd 0 rx_bias

* quadrature clocks through 50 ohm
vsrc_cki src_cki 0 pulse(0 {vddclk} 0.2n 50p 50p 450p 1n)
rsrc_cki src_cki cki 50
vsrc_ckq src_ckq 0 pulse(0 {vddclk} 0.45n 50p 50p 450p 1n)
rsrc_ckq src_ckq ckq 50
vsrc_ckib src_ckib 0 pulse({vddclk} 0 0.2n 50p 50p 450p 1n)
rsrc_ckib src_ckib ckib 50
vsrc_ckqb src_ckqb 0 pulse({vddclk} 0 0.45n 50p 50p 450p 1n)
rsrc_ckqb src_ckqb ckqb 50

* the logic's controls as the shipped decoder makes them, one word every 5 ns from 10 ns, walked
* up across the wrap and down again (bench/pi_walk.inc, written by python3 -m bench.pi_walk), retimed
* on ck0d by pi_retime as in sernap_rx, whose inverters drive both rails of every control
.include $ROOT/bench/pi_walk.inc
xretime ck0d pi_sel[1] pi_sel[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ sel1 sel0 sel_b1 sel_b0
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ therm_b7 therm_b6 therm_b5 therm_b4 therm_b3 therm_b2 therm_b1 therm_b0
+ vdd 0 pi_retime
ven ck_en 0 {vdd}

xdut cki ckq ckib ckqb sel1 sel0 sel_b1 sel_b0
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ therm_b7 therm_b6 therm_b5 therm_b4 therm_b3 therm_b2 therm_b1 therm_b0
+ ck_en ck_en vbn_pi ck0 ck180 ck0d ck180d vddclk 0 clock_path

* four slicers on the slicer clocks, inputs at the ctle output common mode
vinp inp 0 {vdd - 0.35 + 0.05}
vinn inn 0 {vdd - 0.35 - 0.05}
vref lvl_ref 0 {1.443 * vdd / 1.8}
xde ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 de de_b vdd 0 slicer
xee ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 ee ee_b vdd 0 slicer
xdo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 do do_b vdd 0 slicer
xeo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 eo eo_b vdd 0 slicer

* deserialiser clock pins, about 35 fF of gate each, beside the retime register's on ck0d. The
* ungated branch does not load mid, so these set no phase in the table.
cload_ck0d ck0d 0 35f
cload_ck180d ck180d 0 35f

xroute ck0 ck180 ck0d ck180d 0 clock_route

.control
* against a 5 ps step without bypass, times move by 1 ps at most, the vddclk current by 0.6%
* and the vddpi drop by 0.5 mV
option klu bypass=1
set num_threads=1
save cki ck0 ck180 xdut.mix_a xdut.mix_b vddclk xdut.vddpi i(vclk) vdd
+ sel1 sel0 sel_b1 sel_b0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 therm_b7 therm_b6 therm_b5 therm_b4 therm_b3 therm_b2 therm_b1 therm_b0

* both legs of the walk, or the rising leg alone up to the first word of code 31
let legs = 2
if legs = 1
  let states = walk_up_states
else
  let states = walk_states
end
let stop = 10n + (states + 1)*5n
tran 10p $&stop

let half = 0.5*v(vddclk)[0]
let phase = vector(states)
let skew = vector(states)
let high = vector(2*states)
let low = vector(2*states)
let lead = vector(2*states)
let missing = 0

* the retime register applies a word two or three ck0d periods after the logic moves it, up to
* 3.0 ns into the word, and the slicer-clock edges just after that may be forming while the controls
* move. The first ck0 edge from 3.5 ns into the word is therefore whole, and every edge measured
* with it lies after it or within the half period before it. vddpi still moves for 10 to 20 ns
* after a code change, so these phases are not settled; the pi_settle bench takes the settled step
* into code 24. Every state checks that no control
* rail moves from a period before that edge to the last edge measured after it. The phase is the
* delay of that edge after cki within one period, and the cki edge is sought within half a period
* of where the last state's phase puts it, because the 32 phases cover the whole period and a fixed
* window puts some code's edge on its boundary.
let halfvdd = 0.5*v(vdd)[0]
let expect = 500
let j = 0
while j < states
  let missed_before = missing
  let tword = 10n + j*5n
  let tfrom0 = tword + 3.5n
  let tcki = 0
  let tck0 = 0
  let tck180 = 0
  let tfall0 = 0
  let tnext0 = 0
  let tlow180 = 0
  let tfall180 = 0
  meas tran tck0 when v(ck0)=$&half rise=1 from=$&tfrom0 > /dev/null
  let tckifrom = tck0 - (expect + 500)*1e-12
  meas tran tcki when v(cki)=$&half rise=1 from=$&tckifrom > /dev/null
  * ck180 rises half a period after ck0 and falls as ck0 rises
  let tfrom = tck0 + 250p
  meas tran tck180 when v(ck180)=$&half rise=1 from=$&tfrom > /dev/null
  let tfrom = tck0 - 250p
  meas tran tlow180 when v(ck180)=$&half fall=1 from=$&tfrom > /dev/null
  meas tran tfall0 when v(ck0)=$&half fall=1 from=$&tck0 > /dev/null
  meas tran tnext0 when v(ck0)=$&half rise=1 from=$&tfall0 > /dev/null
  meas tran tfall180 when v(ck180)=$&half fall=1 from=$&tck180 > /dev/null
  if tfall0 < tck0
    let missing = missing + 1
  end
  if tnext0 < tfall0
    let missing = missing + 1
  end
  if tfall180 < tck180
    let missing = missing + 1
  end
  if tlow180 < tck0 - 250p
    let missing = missing + 1
  end
  if tlow180 > tck180
    let missing = missing + 1
  end

  * each slice's early fall must come before the other slice's rise, which the chain takes as its
  * own next edge. The rise of each mix is the last one before its slicer clock edge, taken for
  * ck180 after ck0 and for ck0 a period later.
  let tmixa = 0
  let tmixb = 0
  let tmixa_next = 0
  let tfalla = 0
  let tfallb = 0
  let ta_from = tck0 - 500p
  let tb_from = tck180 - 500p
  let tn_from = tnext0 - 500p
  meas tran tmixa when v(xdut.mix_a)=$&half rise=last from=$&ta_from to=$&tck0 > /dev/null
  meas tran tmixb when v(xdut.mix_b)=$&half rise=last from=$&tb_from to=$&tck180 > /dev/null
  meas tran tmixa_next when v(xdut.mix_a)=$&half rise=last from=$&tn_from to=$&tnext0 > /dev/null
  meas tran tfalla when v(xdut.mix_a)=$&half fall=1 from=$&tmixa > /dev/null
  meas tran tfallb when v(xdut.mix_b)=$&half fall=1 from=$&tmixb > /dev/null
  if tmixa < ta_from
    let missing = missing + 1
  end
  if tmixb < tb_from
    let missing = missing + 1
  end
  if tmixa_next < tn_from
    let missing = missing + 1
  end
  if tfalla < tmixa
    let missing = missing + 1
  end
  if tfallb < tmixb
    let missing = missing + 1
  end
  let lead[2*j] = (tmixb - tfalla)*1e12
  let lead[2*j + 1] = (tmixa_next - tfallb)*1e12

  let tsteady = tck0 - 1n
  let tlast = tfall180
  if tnext0 > tlast
    let tlast = tnext0
  end
  foreach rail sel1 sel0 sel_b1 sel_b0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 therm_b7 therm_b6 therm_b5 therm_b4 therm_b3 therm_b2 therm_b1 therm_b0
    meas tran railmax max v($rail) from=$&tsteady to=$&tlast > /dev/null
    meas tran railmin min v($rail) from=$&tsteady to=$&tlast > /dev/null
    if railmax > halfvdd
      if railmin < halfvdd
        let missing = missing + 1
      end
    end
  end

  let high[2*j] = (tfall0 - tck0)*1e12
  let low[2*j] = (tnext0 - tfall0)*1e12
  let high[2*j + 1] = (tfall180 - tck180)*1e12
  let low[2*j + 1] = (tck180 - tlow180)*1e12
  if tck0 < tfrom0
    let missing = missing + 1
  end
  if tck0 > tfrom0 + 1.1n
    let missing = missing + 1
  end
  if tcki < tckifrom
    let missing = missing + 1
  end
  if tcki > tckifrom + 1n
    let missing = missing + 1
  end
  if tck180 < tck0 + 250p
    let missing = missing + 1
  end
  if tck180 > tck0 + 750p
    let missing = missing + 1
  end
  let p = (tck0 - tcki)*1e12
  if p < 0
    let p = p + 1000
  end
  if p >= 1000
    let p = p - 1000
  end
  let phase[j] = p
  let expect = p
  if missing > missed_before
    echo "state $&j: a clock edge not found or a control rail moving, ck0 edge at $&tck0"
  end
  let skew[j] = (tck180 - tck0)*1e12 - 500
  let j = j + 1
end

* each word's move of the ck0 edge, counted in the direction of the walk. A word that changes the
* code is a step, from the last word of one code to the first of the next; a word that only moves a
* select keeps the code. Steps into or out of a quadrant boundary code (0, 8, 16, 24) are also
* taken apart.
let step = vector(states - 1)
let boundary = vector(states - 1)
let flip = vector(states - 1)
let steps = 0
let boundaries = 0
let flips = 0
let j = 1
while j < states
  let d = (phase[j] - phase[j - 1])*(1 - 2*walk_down[j])
  if d < -500
    let d = d + 1000
  end
  if d > 500
    let d = d - 1000
  end
  let c = walk_code[j]
  let b = walk_code[j - 1]
  if c = b
    let flip[flips] = d
    let flips = flips + 1
  else
    let step[steps] = d
    let steps = steps + 1
    let edge = 0
    if c - 8*floor(c/8) = 0
      let edge = 1
    end
    if b - 8*floor(b/8) = 0
      let edge = 1
    end
    if edge = 1
      let boundary[boundaries] = d
      let boundaries = boundaries + 1
    end
  end
  let j = j + 1
end

* a missing edge leaves no figure, so the rows fail rather than read a stale value
if missing > 0
  echo "error: $&missing clock edges not found or control rails moving while edges were measured"
else
  let step_min_ps = vecmin(step[0, steps - 1])
  let step_max_ps = vecmax(step[0, steps - 1])
  let boundary_step_min_ps = vecmin(boundary[0, boundaries - 1])
  let skew_ps = vecmax(abs(skew))
  echo "step_min_ps = $&step_min_ps"
  echo "step_max_ps = $&step_max_ps"
  echo "boundary_step_min_ps = $&boundary_step_min_ps"
  echo "flip_words = $&flips"
  if flips > 0
    let flip_max_ps = vecmax(abs(flip[0, flips - 1]))
    echo "flip_max_ps = $&flip_max_ps"
  end

  * the code table of the first word of each code on the rising leg
  let seen = vector(32)*0
  let j = 0
  while j < states
    let c = walk_code[j]
    if walk_down[j] = 0
      if seen[c] = 0
        let p = phase[j]
        let s = skew[j]
        echo "phase_c$&c = $&p"
        echo "skew_c$&c = $&s"
        let seen[c] = 1
      end
    end
    let j = j + 1
  end
  echo "skew_ps = $&skew_ps"
  let high_min_ps = vecmin(high)
  let high_max_ps = vecmax(high)
  let low_min_ps = vecmin(low)
  echo "high_min_ps = $&high_min_ps"
  echo "high_max_ps = $&high_max_ps"
  echo "low_min_ps = $&low_min_ps"
  let mix_fall_lead_ps = vecmin(lead)
  echo "mix_fall_lead_ps = $&mix_fall_lead_ps"
end

meas tran iclk avg i(vclk) from=10n to=$&stop > /dev/null
meas tran vpi avg v(xdut.vddpi) from=10n to=$&stop > /dev/null
let vddclk_ma = -iclk*1e3
let vddpi_drop_mv = (v(vddclk)[0] - vpi)*1e3
echo "vddclk_ma = $&vddclk_ma"
echo "vddpi_drop_mv = $&vddpi_drop_mv"
.endc
.end
