* settled output of each bias DAC at every code, half element off as during the searches
RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* vectors made before the first analysis live in the constant plot and survive each reset
let code = 0
let level = 0
let rail = 0
op
let rail = v(v12)

* each search runs with its own cell released and the other held
alterparam mode = 1
reset
let code = 0
while code < 64
  let level = rail*(floor(code/1) - 2*floor(code/2))
  alter VH0 dc = $&level
  let level = rail*(floor(code/2) - 2*floor(code/4))
  alter VH1 dc = $&level
  let level = rail*(floor(code/4) - 2*floor(code/8))
  alter VH2 dc = $&level
  let level = rail*(floor(code/8) - 2*floor(code/16))
  alter VH3 dc = $&level
  let level = rail*(floor(code/16) - 2*floor(code/32))
  alter VH4 dc = $&level
  let level = rail*(floor(code/32) - 2*floor(code/64))
  alter VH5 dc = $&level
  op
  echo "dac_point hp $&code $&v(xdut.vb_hp)"
  let code = code + 1
end

alterparam mode = 0
reset
let code = 0
while code < 64
  let level = rail*(floor(code/1) - 2*floor(code/2))
  alter VL0 dc = $&level
  let level = rail*(floor(code/2) - 2*floor(code/4))
  alter VL1 dc = $&level
  let level = rail*(floor(code/4) - 2*floor(code/8))
  alter VL2 dc = $&level
  let level = rail*(floor(code/8) - 2*floor(code/16))
  alter VL3 dc = $&level
  let level = rail*(floor(code/16) - 2*floor(code/32))
  alter VL4 dc = $&level
  let level = rail*(floor(code/32) - 2*floor(code/64))
  alter VL5 dc = $&level
  op
  echo "dac_point lp $&code $&v(xdut.vb_lp)"
  let code = code + 1
end
.endc
