sweep: high-power input ramped from -12 to +6 dBm available, 1 dB steps from -8 dBm, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing undamped and run several times faster than gear
.option method=trap reltol=1e-3 trtol=20

* a longer first step settles the bias networks, then each step is held 150 ns; one 4 dB step from
* -12 dBm, where the gain is nearly flat, then 1 dB steps through the gain peak and compression;
* each amplitude is sqrt(0.1 V^2 per mW of available power) open-circuit a side
VEMF emf 0 PWL(
+ 0 0.07943
+ 3e-07 0.07943
+ 3.01e-07 0.12589
+ 4.5e-07 0.12589
+ 4.51e-07 0.14125
+ 6e-07 0.14125
+ 6.01e-07 0.15849
+ 7.5e-07 0.15849
+ 7.51e-07 0.17783
+ 9e-07 0.17783
+ 9.01e-07 0.19953
+ 1.05e-06 0.19953
+ 1.051e-06 0.22387
+ 1.2e-06 0.22387
+ 1.201e-06 0.25119
+ 1.35e-06 0.25119
+ 1.351e-06 0.28184
+ 1.5e-06 0.28184
+ 1.501e-06 0.31623
+ 1.65e-06 0.31623
+ 1.651e-06 0.35481
+ 1.8e-06 0.35481
+ 1.801e-06 0.39811
+ 1.95e-06 0.39811
+ 1.951e-06 0.44668
+ 2.1e-06 0.44668
+ 2.101e-06 0.50119
+ 2.25e-06 0.50119
+ 2.251e-06 0.56234
+ 2.4e-06 0.56234
+ 2.401e-06 0.63096
+ )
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

tran 20p 2.55u 0 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
let step = 0
while step lt 16
  let t_end = 300n + 150n*step
  let t_mid = t_end - 50n
  let t_start = t_end - 100n
  meas tran early avg pload from=$&t_start to=$&t_mid
  meas tran late avg pload from=$&t_mid to=$&t_end
  if step lt 2
    let pin = -12 + 4*step
  else
    let pin = step - 9
  end
  let early_dbm = 10*log10(early/1m)
  let late_dbm = 10*log10(late/1m)
  echo "ramp_point $&pin $&early_dbm $&late_dbm"
  let step = step + 1
end
.endc
.end
