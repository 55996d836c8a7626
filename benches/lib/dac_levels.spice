* settled output of each bias DAC at every code, half element off as during the searches; one dc
* sweep of the code offset a cell, so each code starts from the last one's solution (separate
* operating points fell back to transient ones at ss_cold and took ten minutes)
RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* each search runs with its own cell released and the other held
alterparam mode = 1
reset
dc VHCODE 0 63 1
* a point that did not converge at once is reached through extra sweep values; only the integer codes are printed
let level = v(xdut.vb_hp)
let swept = v(hcode)
let k = 0
while k < length(swept)
  let code = floor(swept[k] + 0.5)
  let lv = level[k]
  if abs(swept[k] - code) < 1e-6
    echo "dac_point hp $&code $&lv"
  end
  let k = k + 1
end

alterparam mode = 0
reset
dc VLCODE 0 63 1
* a point that did not converge at once is reached through extra sweep values; only the integer codes are printed
let level = v(xdut.vb_lp)
let swept = v(lcode)
let k = 0
while k < length(swept)
  let code = floor(swept[k] + 0.5)
  let lv = level[k]
  if abs(swept[k] - code) < 1e-6
    echo "dac_point lp $&code $&lv"
  end
  let k = k + 1
end
.endc
