lp_pae: low-power mode with the input searched for 10.0 dBm output, codes from a dc trim search
.include $ROOT/spice/jactap_analog.spice
.include $ROOT/benches/lib/iq_probe.spice
.include $ROOT/benches/lib/rf_source.spice
.include $ROOT/benches/analog_harness.spice

* trapezoidal steps of at most 20 ps keep the 1.8 GHz swing nearly undamped and run several times faster than gear;
* a little damping (xmu 0.4) stops the trapezoidal ringing that aborted the first ss_hot run
.option method=trap xmu=0.4 reltol=1e-3 trtol=20

.param arf=0 frf=1.8e9

* 25 ohm a side, so the open-circuit amplitude a side is sqrt(0.1 V^2 x available power in mW)
VEMF emf 0 {arf}
xsource emf rfin_p rfin_n rf_source frf={frf}
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit
alterparam mode = 0

* vectors made before the first analysis live in the constant plot and survive every run below
let pin = 4
let slope = 1
let last_pin = 0
let last_pout = 0
let pout_dbm = -100
let pass = 0
let vsrc = 0
let step = 0
let below = -15
let top = 12
let above = 12.01
let saturating = 0
let top_pout_dbm = -100

* trim search: the centre tap carries both cells' drain current
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  alterparam clp = $&trial
  reset
  op
  let iq = v(iq)
  if iq lt 4m
    let code = trial
  end
  let bit = floor(bit/2)
end
alterparam clp = $&code
alterparam lhalf = 1
echo "code_lp = $&code"

* the output with the whole input range available, printed at every corner; when it stays below
* 10.0 dBm no input reaches it, so the search is skipped
let vsrc = sqrt(0.1*10^(top/10))
alterparam arf = $&vsrc
reset
tran 20p 400n 250n 20p
let pload = (v(rfout_p)-v(rfout_n))^2/50
meas tran pout avg pload from=300n to=400n
meas tran ivpa avg i(VPA) from=300n to=400n
meas tran iv12 avg i(V12) from=300n to=400n
let top_pout_dbm = 10*log10(pout/1m)
echo "lp_pout_top_dbm = $&top_pout_dbm"
if top_pout_dbm lt 9.95
  let pout_dbm = top_pout_dbm
  let pin = top
else
  * secant search on the input power inside a bracket, bounded by count and by the input range;
  * a pass at the top of the range that stays below 10.0 dBm ends the search, since no input reaches it
  while pass lt 8
    let vsrc = sqrt(0.1*10^(pin/10))
    alterparam arf = $&vsrc
    reset
    tran 20p 400n 250n 20p
    let pload = (v(rfout_p)-v(rfout_n))^2/50
    meas tran pout avg pload from=300n to=400n
    meas tran ivpa avg i(VPA) from=300n to=400n
    meas tran iv12 avg i(V12) from=300n to=400n
    let pout_dbm = 10*log10(pout/1m)
    if abs(pout_dbm - 10) lt 0.05
      break
    end
    if pout_dbm lt 10 and pin ge top
      break
    end
    if pout_dbm lt 10
      let below = pin
    else
      let above = pin
    end
    if pass gt 0
      let slope = (pout_dbm - last_pout)/(pin - last_pin)
    end
    * below the target with under 0.3 dB of output a dB of input, the cell is saturating: the next pass
    * goes to the top of the range, where a short output ends the search (at ss_cold the secant crept
    * up on the saturated output for eight passes)
    let saturating = 0
    if slope lt 0.3 and pout_dbm lt 10 and pass gt 0
      let saturating = 1
    end
    if slope lt 0.3
      let slope = 0.3
    end
    let last_pin = pin
    let last_pout = pout_dbm
    let step = (10 - pout_dbm)/slope
    if step gt 6
      let step = 6
    end
    if step lt -6
      let step = -6
    end
    let pin = pin + step
    if pin gt top or saturating gt 0
      let pin = top
    end
    if pin le below or pin gt above
      let pin = (below + above)/2
    end
    let pass = pass + 1
  end
end
let pdc = -ivpa*v(vpa)[0] - iv12*v(v12)[0]
let pae_pct = 100*(pout - 1m*10^(pin/10))/pdc
let pdc_mw = pdc*1e3
let pin_dbm = pin

* a search that did not reach 10.0 dBm gives no efficiency at all
if abs(pout_dbm - 10) ge 0.05
  echo "lp_pae: the input search did not reach 10.0 dBm"
  let pae_pct = -100
end
echo "search_passes = $&pass"
echo "lp_pout_dbm = $&pout_dbm"
echo "pin_dbm = $&pin_dbm"
echo "pdc_mw = $&pdc_mw"
echo "pae_pct = $&pae_pct"
.endc
.end
