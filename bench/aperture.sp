sernap slicer sampling instant against its clock, one slicer with its real drivers

vvdd vdd 0 {vdd}

* clock through 50 ohm with 50 ps edges, rising at 0.3 ns, 1.3 ns and 2.3 ns
vck ck_source 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_source clk 50

* data from the CTLE output impedance: -5 mV, then a 10 mV step at a swept instant
vinp inp_source 0 pwl(0 1.4475 10n 1.4475)
vinn inn_source 0 pwl(0 1.4525 10n 1.4525)
rinp inp_source inp 350
rinn inn_source inn 350

* level reference as the DAC's centre tap drives it
vref ref_source 0 1.443
rref ref_source ref 1k
cref ref 0 50f

xdut clk inp inn ref ref 0 0 0 0 0 0 q qb vdd 0 slicer
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
option klu

* bisection of the step instant around the third rising edge (2.325 ns at 50%)
set early = 2.0e-9
set late = 2.7e-9
let step = 0
while step < 11
  let middle = ($early + $late) / 2
  let middle_end = middle + 30p
  set middle_value = "$&middle"
  set middle_end_value = "$&middle_end"
  set step_value = "$&step"
  alter @vinp[pwl] = [ 0 1.4475 $middle_value 1.4475 $middle_end_value 1.4525 10n 1.4525 ]
  alter @vinn[pwl] = [ 0 1.4525 $middle_value 1.4525 $middle_end_value 1.4475 10n 1.4475 ]
  tran 5p 3.25n 0 5p
  let difference = v(q) - v(qb)
  meas tran decision find difference at=3.2n
  if decision > 0
    set early = $middle_value
  else
    set late = $middle_value
  end
  destroy all
  let step = $step_value + 1
end

* the step crosses zero 15 ps after it starts
let aperture_ps = 1e12 * (($early + $late) / 2 + 15p - 2.325n)
echo "aperture_ps = $&aperture_ps"
.endc
.end
