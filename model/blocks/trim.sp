* dc trim search of each mode's code, as the transistor benches make it
* the centre tap carries both cells' drain current

RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* HP code against 16 mA
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  let iq = v(iq)
  if iq < 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
reset
op
let iq = v(iq)
let vb = v(xdut.vb_hp)
echo "trim_hp $&code $&iq $&vb"

* LP code against 4 mA
alterparam mode = 0
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam clp = $&trial
  reset
  op
  let iq = v(iq)
  if iq < 4m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam clp = $&code
alterparam lhalf = 1
reset
op
let iq = v(iq)
let vb = v(xdut.vb_lp)
echo "trim_lp $&code $&iq $&vb"
.endc
