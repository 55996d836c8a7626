sweep: high-power input ramped from -12 to +10 dBm available in 1 dB steps, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing undamped and run several times faster than gear
.option method=trap reltol=1e-3 trtol=20

* a longer first step settles the bias networks, then each 1 dB step is held 150 ns
.param tfirst=300n thold=150n
BEMF emf 0 V = sqrt(0.1*pwr(10, (-12 + min(22, max(0, floor((time - tfirst)/thold + 1))))/10))
xsource emf rfin_p rfin_n rf_source
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam chp = $&trial
  reset
  op
  let iq = v(iq)
  if iq lt 16m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam chp = $&code
alterparam hhalf = 1
reset
echo "code_hp = $&code"

tran 20p 3.75u 0 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
let step = 0
while step lt 23
  let t_end = 300n + 150n*step
  let t_mid = t_end - 50n
  let t_start = t_end - 100n
  meas tran early avg pload from=$&t_start to=$&t_mid
  meas tran late avg pload from=$&t_mid to=$&t_end
  let pin = step - 12
  let early_dbm = 10*log10(early/1m)
  let late_dbm = 10*log10(late/1m)
  echo "ramp_point $&pin $&early_dbm $&late_dbm"
  let step = step + 1
end
.endc
.end
