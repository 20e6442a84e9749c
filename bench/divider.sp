sernap deserialiser: divider start after reset release at eight instants over eight ck0d phases

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* deserialiser clocks, 1 GHz through 50 ohm
vck0 ck0_source vss pulse(0 {vdd} 0 50p 50p 450p 1n)
rck0 ck0_source ck0d 50
vck180 ck180_source vss pulse(0 {vdd} 500p 50p 50p 450p 1n)
rck180 ck180_source ck180d 50

* slicer latches at rest
rde vss de 1k
rdo vdd do 1k
ree vss ee 1k
reo vdd eo 1k
ren vdd ck_en 1k

* Each reset pulse clears the divider and both synchroniser flops, so every release starts
* from the same state. Release k is at 4.025n + k*21.83n, which steps its phase against ck0d
* by 0.83 ns. Reset is asserted again 18 ns after each release.
vrst rst_source vss pwl(0 0
+ 4.00n 0 4.05n {vdd} 22.00n {vdd} 22.05n 0
+ 25.83n 0 25.88n {vdd} 43.83n {vdd} 43.88n 0
+ 47.66n 0 47.71n {vdd} 65.66n {vdd} 65.71n 0
+ 69.49n 0 69.54n {vdd} 87.49n {vdd} 87.54n 0
+ 91.32n 0 91.37n {vdd} 109.32n {vdd} 109.37n 0
+ 113.15n 0 113.20n {vdd} 131.15n {vdd} 131.20n 0
+ 134.98n 0 135.03n {vdd} 152.98n {vdd} 153.03n 0
+ 156.81n 0 156.86n {vdd} 174.81n {vdd} 174.86n 0)
rrst rst_source rst_n 1k

xdut de do ee eo ck0d ck180d rst_n ck_en ck_en0 ck_en180
+ data7 data6 data5 data4 data3 data2 data1 data0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ clk250 clk125 vdd vss deser

* next stages
.subckt logic_input line vdd vss
xn output line vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xp output line vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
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

.options klu bypass=1
.control
set num_threads=1
tran 10p 180n 0 50p
linearize
let step = time[1] - time[0]
let points = length(time)
let supply = v(vdd)[0]

* rising crossings, flagged on the sample before the crossing
let span = floor(100p/step + 0.5)
let first = span
let last = points - 2 - span
let moment = time[first,last]
let rise250 = (v(clk250)[first,last] lt supply/2)*(v(clk250)[first+1,last+1] ge supply/2)
let rise250_low = (v(clk250)[first,last] lt 0.3*supply)*(v(clk250)[first+1,last+1] ge 0.3*supply)
let rise250_high = (v(clk250)[first,last] lt 0.7*supply)*(v(clk250)[first+1,last+1] ge 0.7*supply)
let rise125 = (v(clk125)[first,last] lt supply/2)*(v(clk125)[first+1,last+1] ge supply/2)
let rise125_low = (v(clk125)[first,last] lt 0.3*supply)*(v(clk125)[first+1,last+1] ge 0.3*supply)
let rise125_high = (v(clk125)[first,last] lt 0.7*supply)*(v(clk125)[first+1,last+1] ge 0.7*supply)

* clk250 rises within 100 ps of each sample
let near250 = rise250*0
let shift = 0 - span
while shift <= span
  let near250 = near250 + (v(clk250)[first+shift,last+shift] lt supply/2)*(v(clk250)[first+shift+1,last+shift+1] ge supply/2)
  let shift = shift + 1
end
let lonely125 = rise125*(near250 eq 0)

let releases = 0
let misaligned_releases = 0
let release = 0
while release < 8
  let start = 4.025n + release*21.83n
  let stop = start + 18n
  let window = (moment ge start)*(moment lt stop)
  let count250 = mean(rise250*window)*length(window)
  let count250_low = mean(rise250_low*window)*length(window)
  let count250_high = mean(rise250_high*window)*length(window)
  let count125 = mean(rise125*window)*length(window)
  let count125_low = mean(rise125_low*window)*length(window)
  let count125_high = mean(rise125_high*window)*length(window)
  let lonely = mean(lonely125*window)*length(window)
  let first250 = vecmin(moment*rise250*window + (1 - rise250*window))
  let first125 = vecmin(moment*rise125*window + (1 - rise125*window))
  let expected250 = floor((stop - first250)/4n) + 1
  let expected125 = floor((stop - first125)/8n) + 1
  let fault = 0
  if count250 ne expected250
    let fault = 1
  end
  if count125 ne expected125
    let fault = 1
  end
  if (count250_low ne count250) or (count250_high ne count250)
    let fault = 1
  end
  if (count125_low ne count125) or (count125_high ne count125)
    let fault = 1
  end
  if abs(first250 - first125) gt 100p
    let fault = 1
  end
  if lonely gt 0
    let fault = 1
  end
  let start_ns = (first250 - start)*1e9
  echo release $&release clk250 rises $&count250 clk125 rises $&count125 first edge $&start_ns ns fault $&fault
  let releases = releases + 1
  let misaligned_releases = misaligned_releases + fault
  let release = release + 1
end
print releases misaligned_releases
.endc

.end
