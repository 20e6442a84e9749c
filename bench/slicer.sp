slicer: offset before and after the trim search, one mismatch sample a run

vvdd vdd 0 {vdd}

* clock through 50 ohm, rising at 0.3 ns + k ns
vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_src clk 50

* input at the ctle output common mode through the ctle source resistance; the first
* clock period holds the opening value and the next two the trial value
vpattern pattern 0 dc 0 pwl(0 0)
eip inp_src 0 value={vdd - 0.35 + v(pattern) / 2}
ein inn_src 0 value={vdd - 0.35 - v(pattern) / 2}
rip inp_src inp 350
rin inn_src inn 350

* trim code from the register, sign-magnitude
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
let high = v(vdd)
set high = "$&high"
destroy all
save q qb

setplot const
let edges = vector(2)
let offsets = vector(2)
let spreads = vector(2)
let trim_code = 0
let pass = 0

* offset at code 0, then at the code that the search picks
while pass < 2
  if pass = 1
    * trim search: codes from -31 upwards with zero input, one decision each, and the first
    * code that decides 0 is kept, as the calibration keeps the code where the ones cross half
    alter @vpattern[pwl] = [ 0 0 ]
    let code = -31
    let found = 0
    while found = 0
      let magnitude = abs(code)
      let negative = 0
      if code < 0
        let negative = 1
      end
      let level = negative * $high
      alter vt5 dc = $&level
      let k = 0
      while k < 5
        let bit = floor(magnitude / 2^k) - 2 * floor(magnitude / 2^(k + 1))
        let level = bit * $high
        alter vt{$&k} dc = $&level
        let k = k + 1
      end
      tran 5p 3n
      let difference = v(q) - v(qb)
      meas tran decision find difference at=2.95n
      set decided = 1
      if decision < 0
        set decided = 0
      end
      destroy all
      if $decided = 0
        let found = 1
      else
        if code = 31
          let found = 1
        else
          let code = code + 1
        end
      end
    end
    let trim_code = code
  end

  * the threshold is bracketed from above (two ones after a zero) and from below (two zeros
  * after a one), so a decision held over from the previous cycle cannot pass
  let edge = 0
  while edge < 2
    set low = -0.1
    set high_bound = 0.1
    let step = 0
    while step < 12
      let middle = ($low + $high_bound) / 2
      set middle_value = "$&middle"
      if edge = 0
        set opening = -0.15
      else
        set opening = 0.15
      end
      alter @vpattern[pwl] = [ 0 $opening 0.95n $opening 1n $middle_value 3.3n $middle_value ]
      tran 5p 3.3n
      let difference = v(q) - v(qb)
      meas tran second find difference at=2.275n
      meas tran third find difference at=3.275n
      set above = 0
      if edge = 0
        if second > 0 & third > 0
          set above = 1
        end
      else
        if second > 0 | third > 0
          set above = 1
        end
      end
      destroy all
      if $above = 1
        set high_bound = $middle_value
      else
        set low = $middle_value
      end
      let step = step + 1
    end
    let edges[edge] = ($low + $high_bound) / 2
    let edge = edge + 1
  end
  let offsets[pass] = 1000 * (edges[0] + edges[1]) / 2
  let spreads[pass] = 1000 * max(abs(edges[0]), abs(edges[1]))
  let pass = pass + 1
end

let offset_untrimmed_mv = offsets[0]
let offset_trimmed_signed_mv = offsets[1]
let offset_trimmed_mv = spreads[1]
let hysteresis_mv = 1000 * (edges[0] - edges[1])
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "trim_code = $&trim_code"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
.endc
.end
