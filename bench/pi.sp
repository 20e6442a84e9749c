clock path phase against interpolator code

.include $ROOT/spice/clock_path.spice
.include $ROOT/spice/clock_route.spice

* supplies
vclk vddclk 0 {vddclk}
vlogic vlogic 0 {vdd}

* interpolator bias as the front end makes it, iref swept by make iref_sweep
.param iref = 20u
ibias vlogic vbn_pi {iref}
xbias vbn_pi vbn_pi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* quadrature clocks through 50 ohm
vsrc_cki src_cki 0 pulse(0 {vddclk} 0.2n 50p 50p 450p 1n)
rsrc_cki src_cki cki 50
vsrc_ckq src_ckq 0 pulse(0 {vddclk} 0.45n 50p 50p 450p 1n)
rsrc_ckq src_ckq ckq 50
vsrc_ckib src_ckib 0 pulse({vddclk} 0 0.2n 50p 50p 450p 1n)
rsrc_ckib src_ckib ckib 50
vsrc_ckqb src_ckqb 0 pulse({vddclk} 0 0.45n 50p 50p 450p 1n)
rsrc_ckqb src_ckqb ckqb 50

* interpolator code, one state every 4 ns
vpi_sel1 pi_sel[1] 0 pwl(
+ 0 0 73.9n 0 74n {vdd} 137.9n {vdd}
+ 138n 0 141.9n 0 142n {vdd} 205.9n {vdd}
+ 206n 0)
vpi_sel_b1 pi_sel_b[1] 0 pwl(
+ 0 {vdd} 73.9n {vdd} 74n 0 137.9n 0
+ 138n {vdd} 141.9n {vdd} 142n 0 205.9n 0
+ 206n {vdd})
vpi_sel0 pi_sel[0] 0 pwl(
+ 0 0 41.9n 0 42n {vdd} 105.9n {vdd}
+ 106n 0 173.9n 0 174n {vdd} 237.9n {vdd}
+ 238n 0)
vpi_sel_b0 pi_sel_b[0] 0 pwl(
+ 0 {vdd} 41.9n {vdd} 42n 0 105.9n 0
+ 106n {vdd} 173.9n {vdd} 174n 0 237.9n 0
+ 238n {vdd})
vpi_therm7 pi_therm[7] 0 pwl(
+ 0 0 41.9n 0 42n {vdd} 45.9n {vdd}
+ 46n 0 105.9n 0 106n {vdd} 109.9n {vdd}
+ 110n 0 169.9n 0 170n {vdd} 173.9n {vdd}
+ 174n 0 233.9n 0 234n {vdd} 237.9n {vdd}
+ 238n 0)
vpi_therm_b7 pi_therm_b[7] 0 pwl(
+ 0 {vdd} 41.9n {vdd} 42n 0 45.9n 0
+ 46n {vdd} 105.9n {vdd} 106n 0 109.9n 0
+ 110n {vdd} 169.9n {vdd} 170n 0 173.9n 0
+ 174n {vdd} 233.9n {vdd} 234n 0 237.9n 0
+ 238n {vdd})
vpi_therm6 pi_therm[6] 0 pwl(
+ 0 0 37.9n 0 38n {vdd} 49.9n {vdd}
+ 50n 0 101.9n 0 102n {vdd} 113.9n {vdd}
+ 114n 0 165.9n 0 166n {vdd} 177.9n {vdd}
+ 178n 0 229.9n 0 230n {vdd} 241.9n {vdd}
+ 242n 0)
vpi_therm_b6 pi_therm_b[6] 0 pwl(
+ 0 {vdd} 37.9n {vdd} 38n 0 49.9n 0
+ 50n {vdd} 101.9n {vdd} 102n 0 113.9n 0
+ 114n {vdd} 165.9n {vdd} 166n 0 177.9n 0
+ 178n {vdd} 229.9n {vdd} 230n 0 241.9n 0
+ 242n {vdd})
vpi_therm5 pi_therm[5] 0 pwl(
+ 0 0 33.9n 0 34n {vdd} 53.9n {vdd}
+ 54n 0 97.9n 0 98n {vdd} 117.9n {vdd}
+ 118n 0 161.9n 0 162n {vdd} 181.9n {vdd}
+ 182n 0 225.9n 0 226n {vdd} 245.9n {vdd}
+ 246n 0)
vpi_therm_b5 pi_therm_b[5] 0 pwl(
+ 0 {vdd} 33.9n {vdd} 34n 0 53.9n 0
+ 54n {vdd} 97.9n {vdd} 98n 0 117.9n 0
+ 118n {vdd} 161.9n {vdd} 162n 0 181.9n 0
+ 182n {vdd} 225.9n {vdd} 226n 0 245.9n 0
+ 246n {vdd})
vpi_therm4 pi_therm[4] 0 pwl(
+ 0 0 29.9n 0 30n {vdd} 57.9n {vdd}
+ 58n 0 93.9n 0 94n {vdd} 121.9n {vdd}
+ 122n 0 157.9n 0 158n {vdd} 185.9n {vdd}
+ 186n 0 221.9n 0 222n {vdd} 249.9n {vdd}
+ 250n 0)
vpi_therm_b4 pi_therm_b[4] 0 pwl(
+ 0 {vdd} 29.9n {vdd} 30n 0 57.9n 0
+ 58n {vdd} 93.9n {vdd} 94n 0 121.9n 0
+ 122n {vdd} 157.9n {vdd} 158n 0 185.9n 0
+ 186n {vdd} 221.9n {vdd} 222n 0 249.9n 0
+ 250n {vdd})
vpi_therm3 pi_therm[3] 0 pwl(
+ 0 0 25.9n 0 26n {vdd} 61.9n {vdd}
+ 62n 0 89.9n 0 90n {vdd} 125.9n {vdd}
+ 126n 0 153.9n 0 154n {vdd} 189.9n {vdd}
+ 190n 0 217.9n 0 218n {vdd} 253.9n {vdd}
+ 254n 0)
vpi_therm_b3 pi_therm_b[3] 0 pwl(
+ 0 {vdd} 25.9n {vdd} 26n 0 61.9n 0
+ 62n {vdd} 89.9n {vdd} 90n 0 125.9n 0
+ 126n {vdd} 153.9n {vdd} 154n 0 189.9n 0
+ 190n {vdd} 217.9n {vdd} 218n 0 253.9n 0
+ 254n {vdd})
vpi_therm2 pi_therm[2] 0 pwl(
+ 0 0 21.9n 0 22n {vdd} 65.9n {vdd}
+ 66n 0 85.9n 0 86n {vdd} 129.9n {vdd}
+ 130n 0 149.9n 0 150n {vdd} 193.9n {vdd}
+ 194n 0 213.9n 0 214n {vdd} 257.9n {vdd}
+ 258n 0)
vpi_therm_b2 pi_therm_b[2] 0 pwl(
+ 0 {vdd} 21.9n {vdd} 22n 0 65.9n 0
+ 66n {vdd} 85.9n {vdd} 86n 0 129.9n 0
+ 130n {vdd} 149.9n {vdd} 150n 0 193.9n 0
+ 194n {vdd} 213.9n {vdd} 214n 0 257.9n 0
+ 258n {vdd})
vpi_therm1 pi_therm[1] 0 pwl(
+ 0 0 17.9n 0 18n {vdd} 69.9n {vdd}
+ 70n 0 81.9n 0 82n {vdd} 133.9n {vdd}
+ 134n 0 145.9n 0 146n {vdd} 197.9n {vdd}
+ 198n 0 209.9n 0 210n {vdd} 261.9n {vdd}
+ 262n 0)
vpi_therm_b1 pi_therm_b[1] 0 pwl(
+ 0 {vdd} 17.9n {vdd} 18n 0 69.9n 0
+ 70n {vdd} 81.9n {vdd} 82n 0 133.9n 0
+ 134n {vdd} 145.9n {vdd} 146n 0 197.9n 0
+ 198n {vdd} 209.9n {vdd} 210n 0 261.9n 0
+ 262n {vdd})
vpi_therm0 pi_therm[0] 0 pwl(
+ 0 0 13.9n 0 14n {vdd} 73.9n {vdd}
+ 74n 0 77.9n 0 78n {vdd} 137.9n {vdd}
+ 138n 0 141.9n 0 142n {vdd} 201.9n {vdd}
+ 202n 0 205.9n 0 206n {vdd} 265.9n {vdd}
+ 266n 0)
vpi_therm_b0 pi_therm_b[0] 0 pwl(
+ 0 {vdd} 13.9n {vdd} 14n 0 73.9n 0
+ 74n {vdd} 77.9n {vdd} 78n 0 137.9n 0
+ 138n {vdd} 141.9n {vdd} 142n 0 201.9n 0
+ 202n {vdd} 205.9n {vdd} 206n 0 265.9n 0
+ 266n {vdd})
ven ck_en 0 {vdd}

xdut cki ckq ckib ckqb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
+ pi_therm[7] pi_therm[6] pi_therm[5] pi_therm[4] pi_therm[3] pi_therm[2] pi_therm[1] pi_therm[0]
+ pi_therm_b[7] pi_therm_b[6] pi_therm_b[5] pi_therm_b[4] pi_therm_b[3] pi_therm_b[2] pi_therm_b[1] pi_therm_b[0]
+ ck_en ck_en vbn_pi ck0 ck180 ck0d ck180d vddclk 0 clock_path

* four slicers on the slicer clocks, inputs at the ctle output common mode
vvdd vdd 0 {vdd}
vinp inp 0 {vdd - 0.35 + 0.05}
vinn inn 0 {vdd - 0.35 - 0.05}
vref lvl_ref 0 {1.443 * vdd / 1.8}
xde ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 de de_b vdd 0 slicer
xee ck0 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 ee ee_b vdd 0 slicer
xdo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 do do_b vdd 0 slicer
xeo ck180 inp inn lvl_ref lvl_ref 0 0 0 0 0 0 eo eo_b vdd 0 slicer

* deserialiser clock pins, about 35 fF of gate each. The ungated branch does not load mid, so
* these set no phase in the table.
cload_ck0d ck0d 0 35f
cload_ck180d ck180d 0 35f

xroute ck0 ck180 ck0d ck180d 0 clock_route

.control
* against a 5 ps step without bypass, times move by 1 ps at most, the vddclk current by 0.6%
* and the vddpi drop by 0.5 mV
option klu bypass=1
set num_threads=1
save cki ck0 ck180 xdut.mix_a xdut.mix_b vddclk xdut.vddpi i(vclk)
tran 10p 270n

let half = 0.5*v(vddclk)[0]
let states = 65
let phase = vector(states)
let skew = vector(states)
let high = vector(2*states)
let low = vector(2*states)
let lead = vector(2*states)
let missing = 0

* each code's edge is sought within half a period of the last one, because the 32 phases cover
* the whole period and a fixed window puts some code's edge on its boundary
let expect = 500
let j = 0
while j < states
  let tref = 10n + j*4n + 2.5n
  let tcki = 0
  let tck0 = 0
  let tck180 = 0
  let tfall0 = 0
  let tnext0 = 0
  let tfall180 = 0
  let tnext180 = 0
  meas tran tcki when v(cki)=$&half rise=1 from=$&tref > /dev/null
  let t0from = tcki - 1n + (expect - 500)*1e-12
  meas tran tck0 when v(ck0)=$&half rise=1 from=$&t0from > /dev/null
  let tfrom = tck0 - 750p
  meas tran tck180 when v(ck180)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran tfall0 when v(ck0)=$&half fall=1 from=$&tck0 > /dev/null
  meas tran tnext0 when v(ck0)=$&half rise=1 from=$&tfall0 > /dev/null
  meas tran tfall180 when v(ck180)=$&half fall=1 from=$&tck180 > /dev/null
  meas tran tnext180 when v(ck180)=$&half rise=1 from=$&tfall180 > /dev/null
  if tfall0 < tck0
    let missing = missing + 1
  end
  if tnext0 < tfall0
    let missing = missing + 1
  end
  if tfall180 < tck180
    let missing = missing + 1
  end
  if tnext180 < tfall180
    let missing = missing + 1
  end

  * each slice's early fall must come before the other slice's rise, which the chain takes as its
  * own next edge. The rise of each mix is the last one before its slicer clock edge, taken for
  * ck180 after ck0 and for ck0 a period later.
  let tck180_next = 0
  let tmixa = 0
  let tmixb = 0
  let tmixa_next = 0
  let tfalla = 0
  let tfallb = 0
  meas tran tck180_next when v(ck180)=$&half rise=1 from=$&tck0 > /dev/null
  let ta_from = tck0 - 500p
  let tb_from = tck180_next - 500p
  let tn_from = tnext0 - 500p
  meas tran tmixa when v(xdut.mix_a)=$&half rise=last from=$&ta_from to=$&tck0 > /dev/null
  meas tran tmixb when v(xdut.mix_b)=$&half rise=last from=$&tb_from to=$&tck180_next > /dev/null
  meas tran tmixa_next when v(xdut.mix_a)=$&half rise=last from=$&tn_from to=$&tnext0 > /dev/null
  meas tran tfalla when v(xdut.mix_a)=$&half fall=1 from=$&tmixa > /dev/null
  meas tran tfallb when v(xdut.mix_b)=$&half fall=1 from=$&tmixb > /dev/null
  if tck180_next < tck0
    let missing = missing + 1
  end
  if tck180_next > tnext0
    let missing = missing + 1
  end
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

  let high[2*j] = (tfall0 - tck0)*1e12
  let low[2*j] = (tnext0 - tfall0)*1e12
  let high[2*j + 1] = (tfall180 - tck180)*1e12
  let low[2*j + 1] = (tnext180 - tfall180)*1e12
  if tcki < tref
    let missing = missing + 1
  end
  if tck0 < t0from
    let missing = missing + 1
  end
  if tck0 > t0from + 1n
    let missing = missing + 1
  end
  if tck180 < tck0 - 750p
    let missing = missing + 1
  end
  if tck180 > tck0 + 250p
    let missing = missing + 1
  end
  let p = (tck0 - tcki)*1e12 + 1000
  if p < 0
    let p = p + 1000
  end
  if p >= 1000
    let p = p - 1000
  end
  let phase[j] = p
  let expect = p
  let skew[j] = (tck180 - tck0)*1e12 + 500
  let j = j + 1
end

* steps counted in the direction of rising code on both legs of the sweep
let step = vector(states - 1)
let j = 0
while j < states - 1
  if j < 32
    let d = phase[j + 1] - phase[j]
  else
    let d = phase[j] - phase[j + 1]
  end
  if d < -500
    let d = d + 1000
  end
  if d > 500
    let d = d - 1000
  end
  let step[j] = d
  let j = j + 1
end

* a missing edge leaves no figure, so the rows fail rather than read a stale value
if missing > 0
  echo "error: $&missing clock edges not found"
else
  let step_min_ps = vecmin(step)
  let step_max_ps = vecmax(step)
  let skew_ps = vecmax(abs(skew))
  echo "step_min_ps = $&step_min_ps"
  echo "step_max_ps = $&step_max_ps"
  let c = 0
  while c < 32
    let p = phase[c]
    let s = skew[c]
    echo "phase_c$&c = $&p"
    echo "skew_c$&c = $&s"
    let c = c + 1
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

meas tran iclk avg i(vclk) from=10n to=270n > /dev/null
meas tran vpi avg v(xdut.vddpi) from=10n to=270n > /dev/null
let vddclk_ma = -iclk*1e3
let vddpi_drop_mv = (v(vddclk)[0] - vpi)*1e3
echo "vddclk_ma = $&vddclk_ma"
echo "vddpi_drop_mv = $&vddpi_drop_mv"
.endc
.end
