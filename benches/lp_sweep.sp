lp_sweep: low-power output and PAE with the input stepped from -6 to +8 dBm available, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* as lp_pae: trapezoidal steps of at most 20 ps, damped a little (xmu 0.4) against trapezoidal ringing
.option method=trap xmu=0.4 reltol=1e-3 trtol=20

* The first level is held 300 ns and every later one 100 ns, over which the output still rises by
* up to 0.12 dB near 10 dBm (tt), so from -1 dBm available upwards the steps are 1 dB.
* The deck reads each level back from v(emf), so the grid is written only here.
.param tfirst=300n thold=100n
.param pin0=-6 pin1=-3 pin2=-1 pin3=0 pin4=1 pin5=2 pin6=3 pin7=4 pin8=5 pin9=6 pin10=7 pin11=8
.func emf_of(p) {sqrt(0.1*pwr(10, p/10))}
VEMF emf 0 PWL(0 {emf_of(pin0)} {tfirst} {emf_of(pin0)}
+ {tfirst+1n} {emf_of(pin1)} {tfirst+thold} {emf_of(pin1)}
+ {tfirst+thold+1n} {emf_of(pin2)} {tfirst+2*thold} {emf_of(pin2)}
+ {tfirst+2*thold+1n} {emf_of(pin3)} {tfirst+3*thold} {emf_of(pin3)}
+ {tfirst+3*thold+1n} {emf_of(pin4)} {tfirst+4*thold} {emf_of(pin4)}
+ {tfirst+4*thold+1n} {emf_of(pin5)} {tfirst+5*thold} {emf_of(pin5)}
+ {tfirst+5*thold+1n} {emf_of(pin6)} {tfirst+6*thold} {emf_of(pin6)}
+ {tfirst+6*thold+1n} {emf_of(pin7)} {tfirst+7*thold} {emf_of(pin7)}
+ {tfirst+7*thold+1n} {emf_of(pin8)} {tfirst+8*thold} {emf_of(pin8)}
+ {tfirst+8*thold+1n} {emf_of(pin9)} {tfirst+9*thold} {emf_of(pin9)}
+ {tfirst+9*thold+1n} {emf_of(pin10)} {tfirst+10*thold} {emf_of(pin10)}
+ {tfirst+10*thold+1n} {emf_of(pin11)})
xsource emf rfin_p rfin_n rf_source
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit
alterparam mode = 0

* vectors made before the first analysis live in the constant plot and survive every run below
let code = 0
let bit = 0
let trial = 0
let step = 0
let failed = 0
let spread = 0

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam clp = $&trial
  reset
  op
  if v(iq) lt 4m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam clp = $&code
alterparam lhalf = 1
reset
echo "code_lp = $&code"

save rfout_p rfout_n emf vpa v12 vpa#branch v12#branch
tran 20p 1.4u 0 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
let prail = -i(VPA)*v(vpa) - i(V12)*v(v12)

* each level is measured over its last 40 ns, and the 40 ns before that give its drift
while step lt 12
  let t_end = 300n + 100n*step
  let t_mid = t_end - 40n
  let t_start = t_mid - 40n
  let emf_level = -1
  let early = -1
  let pout = -1
  let pdc = -1
  meas tran emf_level find v(emf) at=$&t_mid
  meas tran early avg pload from=$&t_start to=$&t_mid
  meas tran pout avg pload from=$&t_mid to=$&t_end
  meas tran pdc avg prail from=$&t_mid to=$&t_end
  if emf_level le 0 or early le 0 or pout le 0 or pdc le 0
    echo "lp_sweep: a measurement failed at step $&step"
    let failed = 1
    let pin_dbm = -100
    let pout_dbm = -100
    let pae_pct = -100
  else
    let pin_dbm = floor(100*10*log10(10*emf_level^2) + 0.5)/100
    let pout_dbm = 10*log10(pout/1m)
    let pae_pct = 100*(pout - 1m*10^(pin_dbm/10))/pdc
    let drift_db = 10*log10(pout/early)
    if abs(drift_db) gt spread
      let spread = abs(drift_db)
    end
    echo "lp_drift $&pin_dbm $&drift_db"
  end
  echo "lp_point $&pin_dbm $&pout_dbm $&pae_pct"
  let step = step + 1
end
echo "lp_points_failed = $&failed"
echo "lp_spread_db = $&spread"
.endc
.end
