slicer_noise: input-referred noise from the integration phase, thermal noise of the pairs and reset kT/C

vvdd vdd 0 {vdd}

* clock through 50 ohm, the second rising edge at 1.3 ns is evaluated
vck ck_src 0 dc 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_src clk 50

* small differential input at the ctle output common mode, 350 ohm per side
vip inp_src 0 dc {vdd - 0.35} pwl(0 {vdd - 0.35})
vin inn_src 0 dc {vdd - 0.35} pwl(0 {vdd - 0.35})
rip inp_src inp 350
rin inn_src inn 350

* aux inputs at the level dac reference through its output resistance, as on a data slicer
vl l0 0 0
vref ref_source 0 {vdd * 334 / 462}
rref ref_source lvl_ref 3.5k
cref lvl_ref 0 220f

xdut clk inp inn lvl_ref lvl_ref l0 l0 l0 l0 l0 l0 q qb vdd 0 slicer

* retiming flop input
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xln qload q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

* junction temperature for kT
btemp temperature 0 v=temper

.control
option klu
set num_threads=1
op
let vcm = v(inp_src)
let supply = v(vdd)
let kelvin = v(temperature) + 273.15
set vcm = "$&vcm"
set supply = "$&supply"
set kelvin = "$&kelvin"
destroy all
save clk xdut.xn xdut.xp xdut.outn xdut.outp @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xma1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xma2.msky130_fd_pr__nfet_01v8_lvt[gm]

* the integration window runs from the clock crossing half the supply to the instant the
* common mode of outn and outp has fallen by a tenth of the supply, when regeneration takes over
* the gain to the integration nodes is read from runs at plus and minus 0.5 mV
setplot const
let swing = vector(2)
let window = vector(2)
let gm_input = vector(2)
let gm_aux = vector(2)
let pass = 0
while pass < 2
  let input = 0.5e-3 * (1 - 2 * pass)
  let positive = $vcm + input / 2
  let negative = $vcm - input / 2
  set pv = "$&positive"
  set nv = "$&negative"
  alter @vip[pwl] = [ 0 $pv ]
  alter @vin[pwl] = [ 0 $nv ]
  tran 1p 2.2n
  let half = $supply / 2
  let limit = 0.95 * $supply
  let output_cm = (v(xdut.outn) + v(xdut.outp)) / 2
  meas tran start when v(clk)=$&half rise=2
  meas tran stop when output_cm=$&limit fall=1 td=1.3n
  set start = "$&start"
  set stop = "$&stop"
  let g1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let ga1 = @m.xdut.xma1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let ga2 = @m.xdut.xma2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let pair = g1 + g2
  let aux = ga1 + ga2
  let split = v(xdut.xp) - v(xdut.xn)
  meas tran pair_integral integ pair from=$start to=$stop
  meas tran aux_integral integ aux from=$start to=$stop
  meas tran split_end find split at=$stop
  let swing[pass] = split_end
  let window[pass] = stop - start
  let gm_input[pass] = pair_integral
  let gm_aux[pass] = aux_integral
  destroy all
  let pass = pass + 1
end

* thermal noise of both pairs integrated on the nodes, gamma = 1, and the reset kT/C of the
* precharge, both referred to the input through the integration gain
let boltzmann_t = 1.380649e-23 * $kelvin
let gain = (swing[0] - swing[1]) / 1e-3
let pair_time = mean(gm_input)
let aux_time = mean(gm_aux)
let node_cap = pair_time / (2 * gain)
let integration_var = 8 * boltzmann_t * (pair_time + aux_time) / pair_time^2
let reset_var = 8 * boltzmann_t * node_cap / pair_time^2
let slicer_noise_mv = 1000 * sqrt(integration_var + reset_var)
let integration_noise_mv = 1000 * sqrt(integration_var)
let reset_noise_mv = 1000 * sqrt(reset_var)
let integration_window_ps = 1e12 * mean(window)
let integration_gain = gain
let node_cap_ff = 1e15 * node_cap
echo "integration_window_ps = $&integration_window_ps"
echo "integration_gain = $&integration_gain"
echo "node_cap_ff = $&node_cap_ff"
echo "integration_noise_mv = $&integration_noise_mv"
echo "reset_noise_mv = $&reset_noise_mv"
echo "slicer_noise_mv = $&slicer_noise_mv"
.endc
.end
