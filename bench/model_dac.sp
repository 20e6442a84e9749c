model_dac: level dac output of both taps at every code
vvdd vdd 0 {vdd}

* both taps share one code, whose bits follow one swept source
vcode code 0 dc 0
be6 code_6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
be5 code_5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
be4 code_4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
be3 code_3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
be2 code_2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
be1 code_1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
be0 code_0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

* the slicers' aux gates draw no dc current, so the dac stands alone here
xdac code_6 code_5 code_4 code_3 code_2 code_1 code_0 code_6 code_5 code_4 code_3 code_2 code_1 code_0 lvl_e lvl_o lvl_ref vdd 0 level_dac

.control
set num_threads=1
dc vcode 0 127 1
let dac_e = 1000 * (v(lvl_e) - v(lvl_ref))
let dac_o = 1000 * (v(lvl_o) - v(lvl_ref))
let code = 0
while code < 128
  let value = dac_e[code]
  echo "dac_e_c$&code = $&value"
  let value = dac_o[code]
  echo "dac_o_c$&code = $&value"
  let code = code + 1
end
.endc
.end
