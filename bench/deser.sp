sernap deserialiser: four slicer streams to the 16-bit bus, checked word by word against clk250

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* deserialiser clocks, 1 GHz through 50 ohm
vck0 ck0_source vss pulse(0 {vdd} 0 50p 50p 450p 1n)
rck0 ck0_source ck0d 50
vck180 ck180_source vss pulse(0 {vdd} 500p 50p 50p 450p 1n)
rck180 ck180_source ck180d 50

* slicer latches, changing 80 ps after the 50% point of their own clock: PRBS5 on de, PRBS4 on do,
* PRBS3 on ee and the 13-bit Barker code on eo. Sample k of an even stream is held from
* k*1n+105p, of an odd stream from k*1n+605p.
vde de_source vss pwl(0n 0 0.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0 11n 0 11.05n {vdd}
+ 14n {vdd} 14.05n 0 15n 0 15.05n {vdd} 16n {vdd} 16.05n 0 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0 22n 0 22.05n {vdd}
+ 23n {vdd} 23.05n 0 25n 0 25.05n {vdd} 26n {vdd} 26.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0) r=0 td=80p
vdo do_source vss pwl(0n 0 0.05n {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd}
+ 12n {vdd} 12.05n 0 13n 0 13.05n {vdd} 14n {vdd} 14.05n 0 15n 0) r=0 td=580p
vee ee_source vss pwl(0n 0 0.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0) r=0 td=80p
veo eo_source vss pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 10n 0 10.05n {vdd} 11n {vdd}
+ 11.05n 0 12n 0 12.05n {vdd} 13n {vdd}) r=0 td=580p
rde de_source de 1k
rdo do_source do 1k
ree ee_source ee 1k
reo eo_source eo 1k

* reset and clock enable from the logic
vrst rst_source vss pwl(0 0 5.3n 0 5.35n {vdd})
rrst rst_source rst_n 1k
ven en_source vss pwl(0 0 30.3n 0 30.35n {vdd} 50.7n {vdd} 50.75n 0)
ren en_source ck_en 1k

xdut de do ee eo ck0d ck180d rst_n ck_en ck_en0 ck_en180
+ data7 data6 data5 data4 data3 data2 data1 data0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ clk250 clk125 vdd vss deser

* next stages: logic inputs and the gating input of each slicer clock branch
.subckt logic_input line vdd vss
xn output line vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xp output line vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends
.subckt bus_input line vdd vss
xgate line vdd vss logic_input
croute line vss 10f
.ends
.subckt gate_input line vdd vss
xn output line vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
xp output line vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
.ends
xlogic_clk250 clk250 vdd_logic vss logic_input
xlogic_clk125 clk125 vdd_logic vss logic_input
xgate0 ck_en0 vdd_logic vss gate_input
xgate180 ck_en180 vdd_logic vss gate_input
croute_clk250 clk250 vss 20f
croute_clk125 clk125 vss 20f
xdata0_load data0 vdd_logic vss bus_input
xdata1_load data1 vdd_logic vss bus_input
xdata2_load data2 vdd_logic vss bus_input
xdata3_load data3 vdd_logic vss bus_input
xdata4_load data4 vdd_logic vss bus_input
xdata5_load data5 vdd_logic vss bus_input
xdata6_load data6 vdd_logic vss bus_input
xdata7_load data7 vdd_logic vss bus_input
xerr0_load err0 vdd_logic vss bus_input
xerr1_load err1 vdd_logic vss bus_input
xerr2_load err2 vdd_logic vss bus_input
xerr3_load err3 vdd_logic vss bus_input
xerr4_load err4 vdd_logic vss bus_input
xerr5_load err5 vdd_logic vss bus_input
xerr6_load err6 vdd_logic vss bus_input
xerr7_load err7 vdd_logic vss bus_input

.options klu bypass=1
.control
set num_threads=1
tran 10p 72n 0 50p
linearize
let step = time[1] - time[0]
let points = length(time)

* reference edges
let half = v(vdd)[0]/2
meas tran ck0d_first when v(ck0d)=$&half rise=1
meas tran clk250_first when v(clk250)=$&half rise=1
meas tran ck180d_first when v(ck180d)=$&half rise=1
meas tran ck0b_first when v(xdut.ck0b)=$&half rise=1
meas tran enable_on when v(ck_en0)=$&half rise=1 from=25n
meas tran enable_off when v(ck_en0)=$&half fall=1 from=45n
meas tran enable180_on when v(ck_en180)=$&half rise=1 from=25n
meas tran enable180_off when v(ck_en180)=$&half fall=1 from=45n

* streams as sent, first bit of each at index 0
compose pattern_de values 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0
compose pattern_do values 1 1 1 1 0 0 0 1 0 0 1 1 0 1 0
compose pattern_ee values 1 1 1 0 0 1 0
compose pattern_eo values 1 1 1 1 1 0 0 1 1 0 1 0 1

* the first clk250 edge after reset carries no load, so words start at the second
let words = 14
let first_word = clk250_first + 4n
let last_word = first_word + (words - 1)*4n
meas tran ivdd avg i(vvdd) from=$&first_word to=$&last_word

* enable edges after the last rising edge of their own deserialiser clock
let enable_on_ps = (enable_on - ck0d_first - 1n*floor((enable_on - ck0d_first)/1n))*1e12
let enable_off_ps = (enable_off - ck0d_first - 1n*floor((enable_off - ck0d_first)/1n))*1e12
let enable180_on_ps = (enable180_on - ck180d_first - 1n*floor((enable180_on - ck180d_first)/1n))*1e12
let enable180_off_ps = (enable180_off - ck180d_first - 1n*floor((enable180_off - ck180d_first)/1n))*1e12

* bits against the streams sent, for first-bit offsets around the design value of 7 ck0d cycles
let best_errors = 1000
let best_offset = 0
let offset = 5
while offset < 10
  let errors = 0
  let word = 0
  while word < words
    let moment = first_word + word*4n
    let index = floor(moment/step + 0.5)
    let first = floor((moment - ck0d_first)/1n) - offset
    let wrong = 0
    let bit = 0
    foreach node data0 data1 data2 data3 data4 data5 data6 data7 err0 err1 err2 err3 err4 err5 err6 err7
      let level = v($node)[index] gt half
      let lane = bit % 8
      let sample = first + floor(lane/2)
      let odd = lane % 2
      if bit < 8
        if odd eq 0
          let position = sample % 31
          let expected = pattern_de[position]
        else
          let position = sample % 15
          let expected = pattern_do[position]
        end
      else
        if odd eq 0
          let position = sample % 7
          let expected = pattern_ee[position]
        else
          let position = sample % 13
          let expected = pattern_eo[position]
        end
      end
      if level ne expected
        let wrong = wrong + 1
      end
      let bit = bit + 1
    end
    if wrong gt 0
      let errors = errors + 1
    end
    let word = word + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end

* load_next at 90% of vdd before the ck0b edge that opens the window, two ck0b periods before
* the edge that launches clk250; a byte whose load_next gets there at no time within a period of
* that edge counts as a whole period late
let load_checked = 0
let moment = time[0,points-2]
let high = 0.9*v(vdd)[0]
let load_lower = v(xdut.load_next)[0,points-2] - high
let load_upper = v(xdut.load_next)[1,points-1] - high
let load_rising = (load_lower lt 0)*(load_upper ge 0)
let load_crossing = moment + step*(0 - load_lower)/(load_upper - load_lower + 1e-12)
let load_checked = length(load_crossing) gt 0
let load_margin_least = 1
let word = 0
while word < words
  let launch = ck0b_first + 1n*floor((first_word + word*4n - ck0b_first)/1n)
  let opening = launch - 2n
  let near = load_rising*(moment gt (opening - 1n))*(moment lt (opening + 1n))
  if vecmax(near) gt 0
    let load_margin = opening - vecmax(load_crossing*near)
  else
    let load_margin = -1n
  end
  if load_margin lt load_margin_least
    let load_margin_least = load_margin
  end
  let word = word + 1
end

* bus transitions against the clk250 rising edges
let setup_gap_least = 1
let hold_gap_least = 1
let transitions = 0
let phase = moment - clk250_first - 4n*floor((moment - clk250_first)/4n)
let settled = moment gt (first_word - 3n)
foreach node data0 data1 data2 data3 data4 data5 data6 data7 err0 err1 err2 err3 err4 err5 err6 err7
  let lower = v($node)[0,points-2] - half
  let upper = v($node)[1,points-1] - half
  let crossing = ((lower*upper) lt 0)*settled
  let transitions = transitions + vecmax(crossing)
  let hold_gap = vecmin(phase*crossing + (1 - crossing))
  let setup_gap = vecmin((4n - phase)*crossing + (1 - crossing))
  if hold_gap lt hold_gap_least
    let hold_gap_least = hold_gap
  end
  if setup_gap lt setup_gap_least
    let setup_gap_least = setup_gap
  end
end

let first_capture = floor((first_word - ck0d_first)/1n) - best_offset + 1
let clk_to_bus_ps = (first_word - ck0d_first - first_capture*1n)*1e12
let word_errors = best_errors
let setup_margin_ps = setup_gap_least*1e12
let hold_margin_ps = hold_gap_least*1e12
let vdd_ma = -ivdd*1e3
let load_margin_ps = load_margin_least*1e12
let bus_words = words
* a bus that never moves has no setup or hold margin, and a missing load_next no load margin
set figures = ( bus_words word_errors clk_to_bus_ps )
if transitions gt 0
  set figures = ( $figures setup_margin_ps hold_margin_ps )
end
if load_checked gt 0
  set figures = ( $figures load_margin_ps )
end
set figures = ( $figures vdd_ma enable_on_ps enable_off_ps enable180_on_ps enable180_off_ps )
print $figures
.endc

.end
